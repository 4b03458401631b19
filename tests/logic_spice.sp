durtrim_logic transient on the generated transistor netlist

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/logic/durtrim_logic.spice
.include ../build/benches/clock.spice

.temp 27

* supplies
Vvdd vdd 0 1.8
Vvss vss 0 0

* clk at 200 kHz, rising at 0 and then every 5 us, from the benches' own clock
* source, which lists every edge so that ngspice steps through each
.param vdd=1.8
Xclk clk bench_clock
.options method=gear klu

* en rises at 21.2 us, between clk edges, and falls at 1041.2 us, between edges too
Ven en 0 PWL(0 0 21.2u 0 21.205u 1.8 1041.2u 1.8 1041.205u 0)

* stim_msb steps through 0, 3, 5, 7, 6 at 100, 200, 300 and 1000 us
Vstim0 stim_msb0 0 PWL(0 0 100u 0 100.005u 1.8 1000u 1.8 1000.005u 0)
Vstim1 stim_msb1 0 PWL(0 0 100u 0 100.005u 1.8 200u 1.8 200.005u 0 300u 0 300.005u 1.8)
Vstim2 stim_msb2 0 PWL(0 0 200u 0 200.005u 1.8)

* trim_msb steps through 7, 4, 2, 0, 1 at the same times
Vtrim0 trim_msb0 0 PWL(0 1.8 100u 1.8 100.005u 0 1000u 0 1000.005u 1.8)
Vtrim1 trim_msb1 0 PWL(0 1.8 100u 1.8 100.005u 0 200u 0 200.005u 1.8 300u 1.8 300.005u 0)
Vtrim2 trim_msb2 0 PWL(0 1.8 200u 1.8 200.005u 0)

Xlogic clk en stim_msb0 stim_msb1 stim_msb2 trim_msb0 trim_msb1 trim_msb2
+ bias_en amp_run filt_run ready
+ stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6
+ vdd vss durtrim_logic

.control
set num_threads=1
save bias_en amp_run filt_run ready
save stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
save trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6
tran 200n 1050u
let failures = 0

* Edge n of clk after en rises at 21.2 us starts at 20 + 5 n us. An output must
* cross mid-supply within 20 ns of the start of its edge, stay low before it and
* stay high after it until en falls, so that a glitch or a second step fails too.

* bias_en on edge 2
meas tran bias_rise when v(bias_en)=0.9 rise=1
meas tran bias_before max v(bias_en) from=0 to=30u
meas tran bias_after min v(bias_en) from=30.1u to=1041.1u
if (bias_rise ge 30u) and (bias_rise le 30.02u) and (bias_before le 0.1) and (bias_after ge 1.7)
  echo "check bias_en rises on edge 2: pass"
else
  echo "check bias_en rises on edge 2: FAIL"
  let failures = failures + 1
end

* amp_run on edge 10
meas tran amp_rise when v(amp_run)=0.9 rise=1
meas tran amp_before max v(amp_run) from=0 to=70u
meas tran amp_after min v(amp_run) from=70.1u to=1041.1u
if (amp_rise ge 70u) and (amp_rise le 70.02u) and (amp_before le 0.1) and (amp_after ge 1.7)
  echo "check amp_run rises on edge 10: pass"
else
  echo "check amp_run rises on edge 10: FAIL"
  let failures = failures + 1
end

* filt_run on edge 12
meas tran filt_rise when v(filt_run)=0.9 rise=1
meas tran filt_before max v(filt_run) from=0 to=80u
meas tran filt_after min v(filt_run) from=80.1u to=1041.1u
if (filt_rise ge 80u) and (filt_rise le 80.02u) and (filt_before le 0.1) and (filt_after ge 1.7)
  echo "check filt_run rises on edge 12: pass"
else
  echo "check filt_run rises on edge 12: FAIL"
  let failures = failures + 1
end

* ready on edge 190, and it stays high when the codes change at 1000 us
meas tran ready_rise when v(ready)=0.9 rise=1
meas tran ready_before max v(ready) from=0 to=970u
meas tran ready_after min v(ready) from=970.1u to=1041.1u
if (ready_rise ge 970u) and (ready_rise le 970.02u) and (ready_before le 0.1) and (ready_after ge 1.7)
  echo "check ready rises on edge 190 and holds: pass"
else
  echo "check ready rises on edge 190 and holds: FAIL"
  let failures = failures + 1
end

* en low clears every output at once
meas tran bias_fall when v(bias_en)=0.9 fall=1
meas tran ready_fall when v(ready)=0.9 fall=1
let outputs = v(bias_en) + v(amp_run) + v(filt_run) + v(ready)
meas tran cleared max outputs from=1041.3u to=1050u
if (bias_fall le 1041.22u) and (ready_fall le 1041.22u) and (cleared le 0.1)
  echo "check en low clears the outputs: pass"
else
  echo "check en low clears the outputs: FAIL"
  let failures = failures + 1
end

* decoders, as 7-bit words
let stim_word = (v(stim_therm0) gt 0.9) + 2 * (v(stim_therm1) gt 0.9) + 4 * (v(stim_therm2) gt 0.9) + 8 * (v(stim_therm3) gt 0.9) + 16 * (v(stim_therm4) gt 0.9) + 32 * (v(stim_therm5) gt 0.9) + 64 * (v(stim_therm6) gt 0.9)
let trim_word = (v(trim_therm0) gt 0.9) + 2 * (v(trim_therm1) gt 0.9) + 4 * (v(trim_therm2) gt 0.9) + 8 * (v(trim_therm3) gt 0.9) + 16 * (v(trim_therm4) gt 0.9) + 32 * (v(trim_therm5) gt 0.9) + 64 * (v(trim_therm6) gt 0.9)
meas tran stim_0 find stim_word at=90u
meas tran stim_3 find stim_word at=190u
meas tran stim_5 find stim_word at=290u
meas tran stim_7 find stim_word at=990u
meas tran stim_6 find stim_word at=1030u
meas tran trim_7 find trim_word at=90u
meas tran trim_4 find trim_word at=190u
meas tran trim_2 find trim_word at=290u
meas tran trim_0 find trim_word at=990u
meas tran trim_1 find trim_word at=1030u
if (stim_0 eq 0) and (stim_3 eq 7) and (stim_5 eq 31) and (stim_7 eq 127) and (stim_6 eq 63)
  echo "check stim_therm for codes 0, 3, 5, 7, 6: pass"
else
  echo "check stim_therm for codes 0, 3, 5, 7, 6: FAIL"
  let failures = failures + 1
end
if (trim_7 eq 127) and (trim_4 eq 15) and (trim_2 eq 3) and (trim_0 eq 0) and (trim_1 eq 1)
  echo "check trim_therm for codes 7, 4, 2, 0, 1: pass"
else
  echo "check trim_therm for codes 7, 4, 2, 0, 1: FAIL"
  let failures = failures + 1
end

echo "result $&failures failed of 7 checks"
if failures gt 0
  quit 1
end
quit 0
.endc

.end
