module durtrim_logic (
    input  logic       clk,
    input  logic       en,
    input  logic [2:0] stim_msb,
    input  logic [2:0] trim_msb,
    output logic       bias_en,
    output logic       amp_run,
    output logic       filt_run,
    output logic       ready,
    output logic [6:0] stim_therm,
    output logic [6:0] trim_therm
);

    // steps, in clk edges after en rises
    localparam int AMPLIFY_EDGE = 10;
    localparam int RUN_EDGE = 12;
    localparam int READY_EDGE = 190;

    // The counter is zero after the edge that sets bias_en (the second), so just
    // before edge n it reads n - 3.
    localparam logic [7:0] AMPLIFY_COUNT = 8'(AMPLIFY_EDGE - 3);
    localparam logic [7:0] RUN_COUNT = 8'(RUN_EDGE - 3);
    localparam logic [7:0] READY_COUNT = 8'(READY_EDGE - 3);

    // The counter only counts up from zero and stops at ready, so the first count
    // with every set bit of a target is the target itself. Compare those bits alone
    // to keep the gates few.
    function automatic logic reached(input logic [7:0] count, input logic [7:0] target);
        return (count & target) == target;
    endfunction

    // decoders
    durtrim_decoders decoders (
        .stim_msb(stim_msb),
        .trim_msb(trim_msb),
        .stim_therm(stim_therm),
        .trim_therm(trim_therm)
    );

    // en synchroniser
    logic en_meta;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            bias_en <= en_meta;
        end
    end

    // wake-up counter
    logic [7:0] count;

    // Count only once bias_en is high. The reset is released asynchronously, and
    // only the first synchroniser flop may see that release close to a clock edge.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            count <= '0;
        else if (bias_en && !ready)
            count <= count + 8'd1;
    end

    // sequencer, one flop per output
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            amp_run <= 1'b0;
            filt_run <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (reached(count, AMPLIFY_COUNT))
                amp_run <= 1'b1;
            if (reached(count, RUN_COUNT))
                filt_run <= 1'b1;

            // Ready covers the wake-up only and stays high when a code changes,
            // because the trim procedure cycles en after each change.
            if (reached(count, READY_COUNT))
                ready <= 1'b1;
        end
    end

endmodule
