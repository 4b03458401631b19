* The logic as its gate netlist in Icarus, for benches top and response
* The inputs switch at half the supply and the outputs ramp in 0.2 ns. The kit's flop models get a
* unit delay of 0.3, which d_cosim plays as 0.03 ns, so an output crosses half the supply about
* 0.1 ns after the clock against 0.45 ns on transistors at tt. The outputs move only in the steps
* of the wake-up, and none of them falls in a reading's window, so that timing does not reach the
* readings.
.subckt durtrim_logic clk en stim_msb0 stim_msb1 stim_msb2 trim_msb0 trim_msb1 trim_msb2 bias_en amp_run filt_run ready
+ stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6 vdd vss

* inputs
ainputs [clk en stim_msb0 stim_msb1 stim_msb2 trim_msb0 trim_msb1 trim_msb2]
+ [clk_d en_d stim_msb0_d stim_msb1_d stim_msb2_d trim_msb0_d trim_msb1_d trim_msb2_d] logic_input

* gates
agates [clk_d en_d stim_msb0_d stim_msb1_d stim_msb2_d trim_msb0_d trim_msb1_d trim_msb2_d]
+ [bias_en_d amp_run_d filt_run_d ready_d
+ stim_therm0_d stim_therm1_d stim_therm2_d stim_therm3_d stim_therm4_d stim_therm5_d stim_therm6_d
+ trim_therm0_d trim_therm1_d trim_therm2_d trim_therm3_d trim_therm4_d trim_therm5_d trim_therm6_d] logic_gates

* outputs
aoutputs [bias_en_d amp_run_d filt_run_d ready_d
+ stim_therm0_d stim_therm1_d stim_therm2_d stim_therm3_d stim_therm4_d stim_therm5_d stim_therm6_d
+ trim_therm0_d trim_therm1_d trim_therm2_d trim_therm3_d trim_therm4_d trim_therm5_d trim_therm6_d]
+ [bias_en amp_run filt_run ready
+ stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6] logic_output

.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/logic_cosim.vvp"]
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends durtrim_logic
