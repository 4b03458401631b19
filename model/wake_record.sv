`timescale 1ns / 1ps

module wake_record;

    localparam realtime HALF_PERIOD = 2500.0;
    localparam real NOMINAL_OHM = 350.0;
    localparam real ALPHA = 3.85e-3;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic [7:0] stim = 8'd255;
    logic [7:0] trim = 8'd128;
    real vrefd = 0.6;
    real sensor_ohm;
    real leg_ohm = NOMINAL_OHM;
    real temperature = 96.0;
    real posst;
    real sig;
    real mid;
    real vtrim;
    real amp;
    real out;
    real supply_current;
    logic ready;

    durtrim_corner dut (.*);

    // clock rising at 0, as the transistor benches' clock
    initial begin
        #0.1;
        forever begin
            clk = 1'b1;
            #(HALF_PERIOD);
            clk = 1'b0;
            #(HALF_PERIOD);
        end
    end

    assign sensor_ohm = NOMINAL_OHM * (1.0 + ALPHA * temperature);

    // the top bench's stimulus
    initial begin
        #11200.0;
        en = 1'b1;
        #(1201000.0 - $realtime);
        temperature = 0.0;
    end

    always @(posedge ready)
        $display("# ready_us %.3f", $realtime / 1000.0);

    // OUT at the end of each phase 2
    initial begin
        $display("# %10s %14s %6s", "time_us", "out_mv", "ready");
        forever begin
            @(negedge clk);
            #(HALF_PERIOD - 50.0);
            if ($realtime > 2200000.0)
                $finish(0);
            $display("%12.3f %14.6f %6d", $realtime / 1000.0, 1e3 * (out - vrefd), ready);
        end
    end

endmodule
