`timescale 1ns / 1ps

module logic_rtl_tb;

    localparam realtime CLOCK_PERIOD = 5000.0;

    // Sample this long after an edge, so that the same bench also runs on the
    // gate netlist with the kit's unit-delay cell models.
    localparam realtime SETTLE = 100.0;
    localparam int AMPLIFY_EDGE = 10;
    localparam int RUN_EDGE = 12;
    localparam int READY_EDGE = 190;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic [2:0] stim_msb = '0;
    logic [2:0] trim_msb = '0;
    logic bias_en;
    logic amp_run;
    logic filt_run;
    logic ready;
    logic [6:0] stim_therm;
    logic [6:0] trim_therm;

    int checks = 0;
    int failures = 0;

    durtrim_logic dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    task automatic check(input logic condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $realtime, message);
        end
    endtask

    function automatic logic [3:0] expected_outputs(input int edge_count);
        return {edge_count >= READY_EDGE, edge_count >= RUN_EDGE,
                edge_count >= AMPLIFY_EDGE, edge_count >= 2};
    endfunction

    // The sequencer outputs may change only just after a rising clk edge or when en falls.
    logic [3:0] outputs;
    assign outputs = {ready, filt_run, amp_run, bias_en};
    realtime last_edge = -1.0;

    always @(posedge clk)
        last_edge = $realtime;

    always @(outputs) begin
        if ($realtime > 0.0 && en)
            check($realtime - last_edge < SETTLE,
                  $sformatf("outputs changed to %b between clk edges", outputs));
    end

    // decoders
    task automatic check_decoders();
        for (int code = 0; code < 8; code++) begin
            stim_msb = 3'(code);
            trim_msb = 3'(7 - code);
            #(SETTLE);
            check(stim_therm == 7'((1 << code) - 1),
                  $sformatf("stim_therm %b for code %0d", stim_therm, code));
            check(trim_therm == 7'((1 << (7 - code)) - 1),
                  $sformatf("trim_therm %b for code %0d", trim_therm, 7 - code));
        end
    endtask

    // one wake-up, en rising at a phase of the clock period
    task automatic wake_up(input real phase, input int low_edge);
        int edge_count;

        @(posedge clk);
        #(phase * CLOCK_PERIOD);
        en = 1'b1;
        edge_count = 0;
        check(outputs == 4'b0000, "outputs high before the first edge");

        while (edge_count < READY_EDGE + 20) begin
            @(posedge clk);
            edge_count++;
            #(SETTLE);
            check(outputs == expected_outputs(edge_count),
                  $sformatf("outputs %b after edge %0d, expected %b",
                            outputs, edge_count, expected_outputs(edge_count)));

            // ready must not fall when a code changes
            if (edge_count == READY_EDGE + 5) begin
                stim_msb = ~stim_msb;
                trim_msb = trim_msb + 3'd3;
            end
        end

        // en low clears everything at once, between edges
        #(CLOCK_PERIOD / 3);
        en = 1'b0;
        #(SETTLE);
        check(outputs == 4'b0000, "outputs not cleared when en fell");

        // a short en pulse leaves everything low
        @(posedge clk);
        #(CLOCK_PERIOD / 4);
        en = 1'b1;
        repeat (low_edge) @(posedge clk);
        #(CLOCK_PERIOD / 4);
        en = 1'b0;
        #(SETTLE);
        check(outputs == 4'b0000, "outputs not low after a short en pulse");
        repeat (3) @(posedge clk);
        #(SETTLE);
        check(outputs == 4'b0000, "outputs rose after a short en pulse");
    endtask

    initial begin
        check_decoders();
        repeat (3) @(posedge clk);
        #(SETTLE);
        check(outputs == 4'b0000, "outputs high while en is low");

        wake_up(0.25, 1);
        wake_up(0.999, 1);
        wake_up(0.001, 0);

        // the counter holds long after ready
        en = 1'b1;
        repeat (READY_EDGE + 600) @(posedge clk);
        #(SETTLE);
        check(outputs == 4'b1111, "outputs left READY");
        check(dut.count == 8'(READY_EDGE - 2), $sformatf("counter at %0d after ready", dut.count));
        en = 1'b0;

        check_decoders();

        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures > 0)
            $fatal(1, "logic_rtl_tb failed");
        $finish;
    end

endmodule
