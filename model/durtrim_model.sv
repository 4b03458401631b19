`timescale 1ns / 1ps

module durtrim_model #(
    // excitation DAC, amperes
    parameter real STIM_ZERO = 0.0,
    parameter real STIM_FULLSCALE = 510e-6,
    parameter real STIM_SETTLE_NS = 2000.0,

    // completion half of the bridge, ohms
    parameter real BRIDGE_OHM = 350.0,

    // trim DAC, volts of VTRIM - VREFD
    parameter real TRIM_STEP = 390e-6,
    parameter real TRIM_CENTRE = 0.0,

    // amplifier, volts of AMP - VREFD per volt
    parameter real CDS_GAIN = 20.0,
    parameter real CDS_TRIM_GAIN = 5.0,
    parameter real CDS_OFFSET = 0.0,

    // biquad, charge ratios of one clock period
    parameter real FILTER_INPUT = 1.0 / 23.0,
    parameter real FILTER_FEEDBACK = 1.0 / 23.0,
    parameter real FILTER_COUPLING = 1.0 / 12.0,
    parameter real FILTER_HOLD = 11.0 / 12.0,

    // supply, amperes
    parameter real ACTIVE_CURRENT = 311e-6,
    parameter real POWERDOWN_CURRENT = 0.06e-6
) (
    input  logic       clk,
    input  logic       en,
    input  logic [7:0] stim,
    input  logic [7:0] trim,
    input  real        vrefd,
    input  real        sensor_ohm,
    input  real        leg_ohm,
    output real        posst,
    output real        sig,
    output real        mid,
    output real        vtrim,
    output real        amp,
    output real        out,
    output real        supply_current,
    output logic       ready
);

    logic bias_en;
    logic amp_run;
    logic filt_run;
    logic [6:0] stim_therm;
    logic [6:0] trim_therm;

    // sequencer and decoders
    durtrim_logic sequencer (
        .clk(clk),
        .en(en),
        .stim_msb(stim[7:5]),
        .trim_msb(trim[7:5]),
        .bias_en(bias_en),
        .amp_run(amp_run),
        .filt_run(filt_run),
        .ready(ready),
        .stim_therm(stim_therm),
        .trim_therm(trim_therm)
    );

    // ladder code
    // Each thermometer line carries 32 LSBs and the five LSBs are binary, as in dac_core.
    function automatic int ladder_code(input logic [6:0] therm, input logic [4:0] binary);
        int code = int'(binary);
        for (int k = 0; k < 7; k++)
            code += therm[k] ? 32 : 0;
        return code;
    endfunction

    // excitation
    // The servo follows bias_en with one time constant, from the block's settling time to 1 percent.
    realtime enabled_at;
    real excitation;

    always @(posedge bias_en)
        enabled_at = $realtime;

    function automatic real excitation_now();
        real target;
        real elapsed;
        if (!bias_en)
            return 0.0;
        target = STIM_ZERO + (STIM_FULLSCALE - STIM_ZERO) * ladder_code(stim_therm, stim[4:0]) / 255.0;
        elapsed = $realtime - enabled_at;
        return target * (1.0 - $exp(-elapsed * $ln(100.0) / STIM_SETTLE_NS));
    endfunction

    // bridge
    // The sensor's half and the completion half share the excitation, and NEGST is VSS. An open
    // sensor half carries nothing.
    function automatic void solve_bridge();
        real sensor_half = sensor_ohm + leg_ohm;
        real completion_half = 2.0 * BRIDGE_OHM;
        excitation = excitation_now();
        if (sensor_half > 0.0) begin
            posst = excitation * sensor_half * completion_half / (sensor_half + completion_half);
            sig = posst * sensor_ohm / sensor_half;
        end else begin
            posst = 0.0;
            sig = 0.0;
        end
        mid = posst / 2.0;
    endfunction

    // The excitation's settling is followed at each clock edge, and every other change at once.
    always @(bias_en or stim or stim_therm or sensor_ohm or leg_ohm or clk)
        solve_bridge();

    // trim reference
    assign vtrim = vrefd + TRIM_CENTRE + TRIM_STEP * (ladder_code(trim_therm, trim[4:0]) - 128);

    // amplifier phases
    // SIG is sampled at the end of phase 1 and MID in phase 2, so the bridge is taken as still within a
    // half period and AMP is held through phase 2 from its start.
    real amp_held = 0.0;

    always @(negedge clk) begin
        solve_bridge();
        if (amp_run)
            amp_held = CDS_OFFSET + CDS_GAIN * (sig - mid) + CDS_TRIM_GAIN * (vtrim - vrefd);
        else
            amp_held = 0.0;
    end

    // biquad states
    // The first integrator adds AMP from the phase 2 just ended and takes OUT away in phase 1.
    // The second adds the first in phase 2 and leaks through its damping capacitor.
    real first_stage = 0.0;
    real second_stage = 0.0;

    always @(posedge clk) begin
        if (!filt_run)
            first_stage = 0.0;
        else
            first_stage = first_stage + FILTER_INPUT * amp_held - FILTER_FEEDBACK * second_stage;
    end

    always @(negedge clk) begin
        if (!filt_run)
            second_stage = 0.0;
        else
            second_stage = FILTER_HOLD * second_stage + FILTER_COUPLING * first_stage;
    end

    // outputs
    assign amp = vrefd + (amp_run && !clk ? amp_held : 0.0);
    assign out = vrefd + second_stage;
    assign supply_current = bias_en ? ACTIVE_CURRENT + excitation : POWERDOWN_CURRENT;

endmodule
