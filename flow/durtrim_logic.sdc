source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 5000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# The inputs come from the chip's own logic, so a mid-sized kit buffer drives them.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# BIAS_EN drives the enable switches of every analog block, the two ladder
# reference switches of 40/0.15 among them. That is about 200 fF of gate, and
# 250 fF with the wire across the macro. The other outputs drive a few minimum
# inverters or one port of the macro.
set_load 0.25 [get_ports bias_en]
set_load 0.01 [get_ports {amp_run filt_run ready stim_therm[*] trim_therm[*]}]

# port budgets
# At 200 kHz a fifth of the period is ample for the chip-level wire and the logic
# outside on either side. The minimum delays are zero because the codes come
# from registers on the same clock, and the clock generator delays AMP_RUN and
# FILT_RUN by about 1 ns itself before it gates them.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1000 [get_ports {stim_msb[*] trim_msb[*]}]
set_input_delay {*}$outside -min 0 [get_ports {stim_msb[*] trim_msb[*]}]
set_output_delay {*}$outside -max 1000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# asynchronous reset
# EN is asynchronous to clk. Only the first synchroniser flop can see its
# release near an edge, and every other flop then keeps its reset value, so
# the removal check is cut and the release keeps only a bound of 10 ns to every
# flop. The input delay is there for check_setup, and the two exceptions
# replace the checks that it would bring.
set_input_delay {*}$outside 0 [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
