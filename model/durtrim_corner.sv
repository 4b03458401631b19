`timescale 1ns / 1ps

module durtrim_corner (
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

    // The parameters are the ones that the model bench wrote for one corner, from the folder given to
    // the compiler with -I.
    `include "durtrim_parameters.svh"

    durtrim_model #(
        .STIM_ZERO(STIM_ZERO),
        .STIM_FULLSCALE(STIM_FULLSCALE),
        .STIM_SETTLE_NS(STIM_SETTLE_NS),
        .BRIDGE_OHM(BRIDGE_OHM),
        .TRIM_STEP(TRIM_STEP),
        .TRIM_CENTRE(TRIM_CENTRE),
        .CDS_GAIN(CDS_GAIN),
        .CDS_TRIM_GAIN(CDS_TRIM_GAIN),
        .CDS_OFFSET(CDS_OFFSET),
        .FILTER_INPUT(FILTER_INPUT),
        .FILTER_FEEDBACK(FILTER_FEEDBACK),
        .FILTER_COUPLING(FILTER_COUPLING),
        .FILTER_HOLD(FILTER_HOLD),
        .ACTIVE_CURRENT(ACTIVE_CURRENT),
        .POWERDOWN_CURRENT(POWERDOWN_CURRENT)
    ) model (.*);

endmodule
