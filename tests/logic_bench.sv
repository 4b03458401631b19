`timescale 1ns / 1ps

module logic_bench;

    localparam realtime CLOCK_PERIOD = 5000.0;
    localparam int BIAS_EDGE = 2;
    localparam int AMPLIFY_EDGE = 10;
    localparam int RUN_EDGE = 12;
    localparam int READY_EDGE = 190;

    // sample times
    localparam realtime SETTLE = 100.0;
    localparam realtime AT_ONCE = 0.01;
    localparam realtime RESET_STEP = 250.0;
    localparam realtime RESET_OFFSET = 125.0;

    // Print only the first failures, so that a broken design leaves a short log.
    localparam int MESSAGES = 40;

    // stimulus, with the sensor at 96 C against the 350 ohm leg
    localparam real VREFD = 0.9;
    localparam real SENSOR_OHM = 479.36;
    localparam real LEG_OHM = 350.0;
    localparam logic [7:0] WAKE_STIM = 8'd90;
    localparam logic [7:0] WAKE_TRIM = 8'd163;
    localparam int REST_EDGES = 4;
    localparam int STEP_EDGES = 2;
    localparam int STDERR = 32'h8000_0002;

    logic clk = 1'b0;
    logic en;
    logic [7:0] stim = WAKE_STIM;
    logic [7:0] trim = WAKE_TRIM;
    real vrefd = VREFD;
    real sensor_ohm = SENSOR_OHM;
    real leg_ohm = LEG_OHM;
    real posst;
    real sig;
    real mid;
    real vtrim;
    real amp;
    real out;
    real supply_current;
    logic ready;

    int checks = 0;
    int failures = 0;
    int reset_unknowns = 0;

    durtrim_model dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= MESSAGES)
                $fdisplay(STDERR, "FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // reference sequence
    // The reference counts rising clk edges since EN rose, and forgets them when EN falls.
    int edges = 0;
    realtime edge_at = 0.0;
    realtime fell_at = 0.0;
    realtime dropped_at = 0.0;
    int ready_edge = 0;

    always @(posedge clk or negedge en) begin
        if (en !== 1'b1) begin
            edges = 0;
            dropped_at = $realtime;
        end else begin
            edges++;
            edge_at = $realtime;
        end
    end

    always @(negedge clk)
        fell_at = $realtime;

    logic [3:0] steps;
    logic [3:0] expected;
    assign steps = {ready, dut.sequencer.filt_run, dut.sequencer.amp_run, dut.sequencer.bias_en};

    function automatic logic [3:0] expected_steps();
        if (en !== 1'b1)
            return 4'b0000;
        return {edges >= READY_EDGE, edges >= RUN_EDGE, edges >= AMPLIFY_EDGE, edges >= BIAS_EDGE};
    endfunction

    function automatic real distance(input real value, input real target);
        return value > target ? value - target : target - value;
    endfunction

    function automatic bit wake_codes();
        return stim == WAKE_STIM && trim == WAKE_TRIM;
    endfunction

    // sequence after each rising edge
    always @(posedge clk) begin
        #(SETTLE);
        expected = expected_steps();
        check(steps === expected,
              $sformatf("ready, filt_run, amp_run, bias_en %b after edge %0d, expected %b",
                        steps, edges, expected));
        check((supply_current == dut.POWERDOWN_CURRENT) == !expected[0],
              $sformatf("supply current %g A after edge %0d", supply_current, edges));
        if (ready === 1'b1 && ready_edge == 0)
            ready_edge = edges;
    end

    // amplifier and bridge after each falling edge
    // The model solves the bridge and the amplifier at falling clk edges, so check AMP
    // and POSST in the low half of the period. Some codes of the sweep balance the
    // amplifier, so AMP and POSST must differ from rest only at the wake codes.
    always @(negedge clk) begin
        #(SETTLE);
        if (en === 1'b1 && edges < AMPLIFY_EDGE)
            check(amp == vrefd, $sformatf("amp %g V before amp_run, edge %0d", amp, edges));
        if (en === 1'b1 && edges >= AMPLIFY_EDGE && wake_codes())
            check(amp != vrefd, $sformatf("amp held at vrefd after amp_run, edge %0d", edges));
        if (en === 1'b1 && edges < RUN_EDGE)
            check(out == vrefd, $sformatf("out %g V before filt_run, edge %0d", out, edges));
        if (en === 1'b1 && wake_codes())
            check((posst == 0.0) == (edges < BIAS_EDGE),
                  $sformatf("posst %g V after edge %0d", posst, edges));
        if (en === 1'b0 && dropped_at < fell_at) begin
            check(posst == 0.0 && sig == 0.0 && mid == 0.0,
                  $sformatf("bridge at %g, %g, %g V with EN low", posst, sig, mid));
            check(amp == vrefd && out == vrefd,
                  $sformatf("amp %g V and out %g V with EN low", amp, out));
        end
    end

    // everything low at once when EN falls
    always @(negedge en) begin
        #(AT_ONCE);
        check(steps === 4'b0000, $sformatf("ready, filt_run, amp_run, bias_en %b when EN fell", steps));
        check(supply_current == dut.POWERDOWN_CURRENT,
              $sformatf("supply current %g A when EN fell", supply_current));
        check(amp == vrefd, $sformatf("amp %g V when EN fell", amp));
        if (ready_edge > 0)
            check(ready_edge == READY_EDGE, $sformatf("ready rose at edge %0d", ready_edge));
        ready_edge = 0;
        sample_reset();
    end

    // ready falls only with EN
    always @(negedge ready)
        check(en !== 1'b1, "ready fell while EN was high");

    // sequencer outputs change only on a rising edge while EN is high
    always @(steps)
        if (en === 1'b1 && $realtime - edge_at >= SETTLE)
            check(1'b0, $sformatf("ready, filt_run, amp_run, bias_en changed to %b between edges", steps));

    // reset
    task automatic count_unknown(input bit unknown, input string name);
        if (unknown) begin
            reset_unknowns++;
            if (reset_unknowns <= MESSAGES)
                $fdisplay(STDERR, "UNKNOWN at %0.3f ns: %s with EN low", $realtime, name);
        end
    endtask

    task automatic sample_reset();
        if (en !== 1'b0)
            return;
        count_unknown($isunknown(ready), "ready");
        count_unknown($isunknown(dut.sequencer.bias_en), "bias_en");
        count_unknown($isunknown(dut.sequencer.amp_run), "amp_run");
        count_unknown($isunknown(dut.sequencer.filt_run), "filt_run");
        count_unknown($isunknown(dut.sequencer.stim_therm), "stim_therm");
        count_unknown($isunknown(dut.sequencer.trim_therm), "trim_therm");
        count_unknown(posst != posst, "posst");
        count_unknown(sig != sig, "sig");
        count_unknown(mid != mid, "mid");
        count_unknown(vtrim != vtrim, "vtrim");
        count_unknown(amp != amp, "amp");
        count_unknown(out != out, "out");
        count_unknown(supply_current != supply_current, "supply_current");
    endtask

    // The samples fall between the clk edges and the EN steps of the stimulus, so none
    // races them.
    initial begin
        #(RESET_OFFSET);
        forever begin
            sample_reset();
            #(RESET_STEP);
        end
    end

    // stimulus
    task automatic raise(input realtime phase);
        @(posedge clk);
        #(phase);
        en = 1'b1;
    endtask

    task automatic drop(input realtime delay);
        #(delay);
        en = 1'b0;
        repeat (REST_EDGES) @(posedge clk);
    endtask

    task automatic wake(input realtime phase, input int edge_count, input realtime delay);
        raise(phase);
        repeat (edge_count) @(posedge clk);
        drop(delay);
    endtask

    // decoders at every MSB code, with the LSBs at 0 and at 31
    task automatic sweep_codes();
        real sensor_half = sensor_ohm + leg_ohm;
        real completion_half = 2.0 * dut.BRIDGE_OHM;
        real stim_span = (dut.STIM_FULLSCALE - dut.STIM_ZERO) / 255.0;
        real from_supply;
        real from_bridge;
        real from_vtrim;
        int stim_code;
        int trim_code;

        for (int msb = 0; msb < 8; msb++) begin
            for (int lsb = 0; lsb < 32; lsb += 31) begin
                stim_code = 32 * msb + lsb;
                trim_code = 32 * (7 - msb) + lsb;
                stim = 8'(stim_code);
                trim = 8'(trim_code);
                repeat (STEP_EDGES) @(posedge clk);
                #(SETTLE);

                check(dut.sequencer.stim_therm === 7'((1 << msb) - 1),
                      $sformatf("stim_therm %b for STIM %0d", dut.sequencer.stim_therm, stim_code));
                check(dut.sequencer.trim_therm === 7'((1 << (7 - msb)) - 1),
                      $sformatf("trim_therm %b for TRIM %0d", dut.sequencer.trim_therm, trim_code));
                from_vtrim = (vtrim - vrefd - dut.TRIM_CENTRE) / dut.TRIM_STEP + 128.0;
                check(distance(from_vtrim, trim_code) < 0.01,
                      $sformatf("vtrim gives TRIM %0.3f for %0d", from_vtrim, trim_code));

                if (en === 1'b1) begin
                    from_supply = (supply_current - dut.ACTIVE_CURRENT - dut.STIM_ZERO) / stim_span;
                    from_bridge = (posst * (sensor_half + completion_half) / (sensor_half * completion_half)
                                   - dut.STIM_ZERO) / stim_span;
                    check(distance(from_supply, stim_code) < 0.01,
                          $sformatf("supply current gives STIM %0.3f for %0d", from_supply, stim_code));
                    check(distance(from_bridge, stim_code) < 0.01,
                          $sformatf("posst gives STIM %0.3f for %0d", from_bridge, stim_code));
                    check(ready === 1'b1, $sformatf("ready low after STIM %0d and TRIM %0d", stim_code, trim_code));
                end
            end
        end

        stim = WAKE_STIM;
        trim = WAKE_TRIM;
    endtask

    // phases of the clock period
    realtime rise_phases[$];
    realtime drop_delays[$] = '{150.0, 1250.0, 2400.0, 2499.0, 2501.0, 3750.0, 4999.0};

    // states of the sequence, as the edge after which EN falls
    int drop_edges[$] = '{0, 1, BIAS_EDGE, 6, AMPLIFY_EDGE - 1, AMPLIFY_EDGE, RUN_EDGE - 1, RUN_EDGE,
                          100, READY_EDGE - 1, READY_EDGE, READY_EDGE + 70};

    initial begin
        // Drive EN low at time zero from its unknown start, as at power-up. The flops
        // reset on the falling edge of EN, which a low level set in the declaration
        // would not give them.
        en = 1'b0;

        // EN low from time zero, clk running
        repeat (20) @(posedge clk);
        sweep_codes();

        // EN rising at every phase of the period
        rise_phases.push_back(0.001);
        for (int k = 1; k < 20; k++)
            rise_phases.push_back(k * CLOCK_PERIOD / 20.0);
        rise_phases.push_back(CLOCK_PERIOD / 2.0 - 0.001);
        rise_phases.push_back(CLOCK_PERIOD / 2.0 + 0.001);
        rise_phases.push_back(CLOCK_PERIOD - 0.001);
        foreach (rise_phases[k])
            wake(rise_phases[k], READY_EDGE + 5, drop_delays[k % drop_delays.size()]);

        // EN dropped in each state, then a full wake
        foreach (drop_edges[k]) begin
            if (drop_edges[k] == 0) begin
                raise(1000.0);
                drop(2000.0);
            end else begin
                wake(rise_phases[(3 * k) % rise_phases.size()], drop_edges[k],
                     drop_delays[k % drop_delays.size()]);
            end
            wake(rise_phases[(5 * k + 1) % rise_phases.size()], READY_EDGE + 5, 1250.0);
        end

        // codes changed after ready, and the counter held long after it
        raise(1234.0);
        repeat (READY_EDGE + 3) @(posedge clk);
        sweep_codes();
        repeat (600) @(posedge clk);
        drop(3750.0);

        $fdisplay(STDERR, "%0d checks, %0d failed, %0d unknown with EN low", checks, failures, reset_unknowns);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
