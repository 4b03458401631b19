`timescale 1ns / 1ps

module trim_record;

    localparam int CODES = 256;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic [7:0] stim = 8'd0;
    logic [7:0] trim = 8'd128;
    real vrefd = 0.6;
    real sensor_ohm = 350.0;
    real leg_ohm = 350.0;
    real posst;
    real sig;
    real mid;
    real vtrim;
    real amp;
    real out;
    real supply_current;
    logic ready;

    durtrim_corner dut (.*);

    // VTRIM's weight at the bridge, from the corner's amplifier
    real bridge_weight;

    initial
        bridge_weight = dut.model.CDS_TRIM_GAIN / dut.model.CDS_GAIN;

    real output_volts [CODES];
    real smallest_step;
    real largest_step;
    real step;

    initial begin
        // each code through the decoders
        for (int code = 0; code < CODES; code++) begin
            trim = 8'(code);
            #10.0;
            output_volts[code] = vtrim - vrefd;
        end

        // step range
        smallest_step = output_volts[1] - output_volts[0];
        largest_step = smallest_step;
        for (int code = 2; code < CODES; code++) begin
            step = output_volts[code] - output_volts[code - 1];
            if (step < smallest_step)
                smallest_step = step;
            if (step > largest_step)
                largest_step = step;
        end
        if (smallest_step <= 0.0)
            $fatal(1, "the trim transfer is not monotonic, smallest step %g V", smallest_step);

        $display("# Steps of VTRIM - VREFD run from %.2f uV to %.2f uV, which is %.3f uV to %.3f uV at the bridge.",
                 1e6 * smallest_step, 1e6 * largest_step,
                 1e6 * bridge_weight * smallest_step, 1e6 * bridge_weight * largest_step);
        $display("# %4s %12s %12s %10s", "trim", "vtrim_mv", "bridge_uv", "step_uv");
        $display("%6d %12.4f %12.3f %10s", 0, 1e3 * output_volts[0],
                 1e6 * bridge_weight * output_volts[0], "-");
        for (int code = 1; code < CODES; code++)
            $display("%6d %12.4f %12.3f %10.2f", code, 1e3 * output_volts[code],
                     1e6 * bridge_weight * output_volts[code],
                     1e6 * (output_volts[code] - output_volts[code - 1]));
        $finish(0);
    end

endmodule
