`timescale 1ns / 1ps

// The logic's gate netlist with one scalar port per bit, inputs first, since
// ngspice's d_cosim connects the ports of Icarus's top module in that order.
module durtrim_logic_cosim (
    input  wire clk,
    input  wire en,
    input  wire stim_msb0,
    input  wire stim_msb1,
    input  wire stim_msb2,
    input  wire trim_msb0,
    input  wire trim_msb1,
    input  wire trim_msb2,
    output wire bias_en,
    output wire amp_run,
    output wire filt_run,
    output wire ready,
    output wire stim_therm0,
    output wire stim_therm1,
    output wire stim_therm2,
    output wire stim_therm3,
    output wire stim_therm4,
    output wire stim_therm5,
    output wire stim_therm6,
    output wire trim_therm0,
    output wire trim_therm1,
    output wire trim_therm2,
    output wire trim_therm3,
    output wire trim_therm4,
    output wire trim_therm5,
    output wire trim_therm6
);

    durtrim_logic netlist (
        .clk(clk),
        .en(en),
        .stim_msb({stim_msb2, stim_msb1, stim_msb0}),
        .trim_msb({trim_msb2, trim_msb1, trim_msb0}),
        .bias_en(bias_en),
        .amp_run(amp_run),
        .filt_run(filt_run),
        .ready(ready),
        .stim_therm({stim_therm6, stim_therm5, stim_therm4, stim_therm3, stim_therm2, stim_therm1, stim_therm0}),
        .trim_therm({trim_therm6, trim_therm5, trim_therm4, trim_therm3, trim_therm2, trim_therm1, trim_therm0})
    );

endmodule
