Whole channel: active current at STIM = 255 and power-down current

.include spice/stim_dac.spice
.include spice/trim_dac.spice
.include spice/cds_amp.spice
.include spice/biquad.spice
.include spice/durtrim.spice
.include build/logic/durtrim_logic.spice
.include build/benches/clock.spice
.include benches/sensor.sp

* supplies and reference
vsupply vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vrefd 20

* enable and clock
* EN is high from 11.2 us to 131.2 us, and each edge falls between clock edges
venable enable 0 pwl(0 0 11.2u 0 11.205u {vdd} 131.2u {vdd} 131.205u 0)
renable enable en 1k
* The clock has 0.1 ns edges, as from an on-chip buffer, and every edge is a point of its own
* PWL source, since ngspice loses some edges of a repeating source and its flops then race.
xclock clock bench_clock
rclock clock clk 1k

* reference current, switched with EN by the chip, with 20 Mohm across it
* the source is off in power-down, so what flows at IREF then is the pin's own
ireference vdd iref pwl(0 0 11.2u 0 11.205u 5u 131.2u 5u 131.205u 0)
rsource iref 0 20meg

* codes, STIM = 255 and TRIM = 128
vhigh high 0 {vdd}
vlow low 0 0
rstim7 high stim7 1k
rstim6 high stim6 1k
rstim5 high stim5 1k
rstim4 high stim4 1k
rstim3 high stim3 1k
rstim2 high stim2 1k
rstim1 high stim1 1k
rstim0 high stim0 1k
rtrim7 high trim7 1k
rtrim6 low trim6 1k
rtrim5 low trim5 1k
rtrim4 low trim4 1k
rtrim3 low trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k

* sensor and external leg, balanced with the sensor at 0 C
vtemperature temperature 0 0
xsensor posst sig negst temperature sensor_bridge

xdut vdd 0 en clk stim7 stim6 stim5 stim4 stim3 stim2 stim1 stim0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ iref vrefd posst sig negst out ready durtrim

* output load of the next stage
cload out 0 1p

.control
set num_threads=1
save vsupply#branch vreference#branch v(iref) v(xdut.xbias.gate) v(xdut.bias_en)
save v(xdut.ib_amp) v(xdut.ib_trim) v(xdut.ib_stim) v(xdut.ib_filt1) v(xdut.ib_filt2) v(xdut.ib_casc)
save
+ @m.xdut.xstim.xservo.xmirror.xmain1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain5.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain6.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain7.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain8.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain9.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain10.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain11.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain12.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain13.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain14.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain15.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstim.xservo.xmirror.xmain16.msky130_fd_pr__pfet_01v8[id]
tran 50n 250u

* excitation, the sixteen output units of the stimulus mirror
let excitation = abs(@m.xdut.xstim.xservo.xmirror.xmain1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain4.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain5.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain6.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain7.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain8.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain9.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain10.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain11.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain12.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain13.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain14.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain15.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstim.xservo.xmirror.xmain16.msky130_fd_pr__pfet_01v8[id])

* active, over eight whole clock periods with the filter running
* IREF's 5 uA is counted once, in the supply's branch, since ireference hangs on vdd.
meas tran supply_active avg vsupply#branch from=80u to=120u
meas tran reference_active avg vreference#branch from=80u to=120u
meas tran excitation_active avg excitation from=80u to=120u
let active_ua = 1e6*(abs(supply_active) + abs(reference_active) - excitation_active)
let excitation_ua = 1e6*excitation_active

* power-down, EN low since 131.2 us and the reference source off
meas tran supply_off avg vsupply#branch from=200u to=250u
meas tran reference_off avg vreference#branch from=200u to=250u
meas tran iref_off avg v(iref) from=200u to=250u
let powerdown_ua = 1e6*(abs(supply_off) + abs(reference_off) + abs(iref_off)/20meg)
let iref_off_mv = 1e3*iref_off

* bias nodes 40 us after EN
meas tran bias_gate_40us find v(xdut.xbias.gate) at=51.2u
meas tran bias_gate_end find v(xdut.xbias.gate) at=120u
meas tran amp_bias_40us find v(xdut.ib_amp) at=51.2u
meas tran amp_bias_end find v(xdut.ib_amp) at=120u
let bias_gate_error_mv = 1e3*(bias_gate_40us - bias_gate_end)
let amp_bias_error_mv = 1e3*(amp_bias_40us - amp_bias_end)
print active_ua excitation_ua powerdown_ua iref_off_mv bias_gate_error_mv amp_bias_error_mv
.endc
.end
