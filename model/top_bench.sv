`timescale 1ns / 1ps

module model_top_bench;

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

    // bridge average over a window
    task automatic bridge_average(input realtime from, input realtime to, output real average);
        real sum = 0.0;
        int count = 0;
        #(from - $realtime);
        while ($realtime < to) begin
            sum += sig - mid;
            count++;
            #1000.0;
        end
        average = sum / count;
    endtask

    // the top bench's stimulus
    // EN rises at 11.2 us, the sensor is at 96 C until 1.2 ms and then at 0 C, and OUT is read at the
    // end of phase 2.
    real out_wake;
    real out_final;
    real out_balanced;
    real bridge_final;
    real bridge_balanced;
    realtime ready_time = 0.0;

    always @(posedge ready)
        ready_time = $realtime;

    initial begin
        #11200.0;
        en = 1'b1;
        #(1009950.0 - $realtime);
        out_wake = out - vrefd;
        bridge_average(1150000.0, 1199000.0, bridge_final);
        #(1199950.0 - $realtime);
        out_final = out - vrefd;
        #(1201000.0 - $realtime);
        temperature = 0.0;
        bridge_average(2150000.0, 2199000.0, bridge_balanced);
        #(2199950.0 - $realtime);
        out_balanced = out - vrefd;

        $display("gain %.9g", (out_final - out_balanced) / (bridge_final - bridge_balanced));
        $display("settle_pct %.6g", 100.0 * (out_wake - out_final) / (out_final - out_balanced));
        $display("ready_us %.6g", ready_time / 1000.0);
        $display("active_ua %.6g", 1e6 * (supply_current - dut.model.excitation));
        $finish;
    end

endmodule
