`timescale 1ns / 1ps

module temperature_record;

    localparam realtime HALF_PERIOD = 2500.0;
    localparam real NOMINAL_OHM = 350.0;
    localparam real ALPHA = 3.85e-3;
    localparam real COLDEST = -40.0;
    localparam real TEMPERATURE_STEP = 5.0;
    localparam int POINTS = 34;
    localparam int REST_PERIODS = 10;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic [7:0] stim;
    logic [7:0] trim = 8'd128;
    real vrefd = 0.6;
    real sensor_ohm;
    real leg_ohm = NOMINAL_OHM;
    real temperature = COLDEST;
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

    real temperatures [POINTS];
    real readings [POINTS];
    real bridges [POINTS];
    real per_kelvin;
    real deviation;
    real largest_deviation = 0.0;
    real largest_at = COLDEST;
    int chosen_stim;

    initial begin
        if (!$value$plusargs("stim=%d", chosen_stim))
            $fatal(1, "no +stim=CODE given");
        stim = 8'(chosen_stim);

        // one wake at each temperature
        // The sensor is set while EN is low and held through the wake, and the reading is OUT at the
        // end of the first phase 2 after READY, as in duty-cycled use.
        for (int point = 0; point < POINTS; point++) begin
            temperature = COLDEST + TEMPERATURE_STEP * point;
            repeat (REST_PERIODS) @(posedge clk);
            en = 1'b1;
            @(posedge ready);
            @(negedge clk);
            #(HALF_PERIOD - 50.0);
            temperatures[point] = temperature;
            readings[point] = out - vrefd;
            bridges[point] = sig - mid;
            en = 1'b0;
        end

        // endpoint line
        per_kelvin = (readings[POINTS - 1] - readings[0]) / (temperatures[POINTS - 1] - temperatures[0]);
        if (per_kelvin <= 0.0)
            $fatal(1, "the reading does not rise with temperature, %g V/K", per_kelvin);
        for (int point = 0; point < POINTS; point++) begin
            deviation = readings[point] - readings[0] - per_kelvin * (temperatures[point] - temperatures[0]);
            if ($abs(deviation) > $abs(largest_deviation)) begin
                largest_deviation = deviation;
                largest_at = temperatures[point];
            end
        end

        $display("# STIM %0d and TRIM 128 give %.4f mV/K, and the largest deviation from the endpoint line is %.3f mV (%.3f K) at %.0f C.",
                 chosen_stim, 1e3 * per_kelvin, 1e3 * largest_deviation, largest_deviation / per_kelvin, largest_at);
        $display("# %6s %10s %12s %12s %12s %10s", "temp_c", "sensor_ohm", "bridge_mv", "reading_mv",
                 "deviation_mv", "deviation_k");
        for (int point = 0; point < POINTS; point++) begin
            deviation = readings[point] - readings[0] - per_kelvin * (temperatures[point] - temperatures[0]);
            $display("%8.0f %10.3f %12.4f %12.4f %12.4f %10.4f", temperatures[point],
                     NOMINAL_OHM * (1.0 + ALPHA * temperatures[point]), 1e3 * bridges[point],
                     1e3 * readings[point], 1e3 * deviation, deviation / per_kelvin);
        end
        $finish(0);
    end

endmodule
