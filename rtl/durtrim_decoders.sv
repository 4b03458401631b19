module durtrim_decoders (
    input  logic [2:0] stim_msb,
    input  logic [2:0] trim_msb,
    output logic [6:0] stim_therm,
    output logic [6:0] trim_therm
);

    // thermometer decoder
    function automatic logic [6:0] thermometer(input logic [2:0] value);
        logic [6:0] code;
        for (int k = 0; k < 7; k++)
            code[k] = value > 3'(k);
        return code;
    endfunction

    assign stim_therm = thermometer(stim_msb);
    assign trim_therm = thermometer(trim_msb);

endmodule
