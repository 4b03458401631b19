Whole channel from power-down: wake-up settling and untrimmed gain

.include spice/stim_dac.spice
.include spice/trim_dac.spice
.include spice/cds_amp.spice
.include spice/biquad.spice
.include spice/durtrim.spice
* The logic runs as its gate netlist in Icarus. With its transistors at the default tolerances
* the output wandered by up to 1.5 mV, an error of the solver that the gate netlist does not make.
.include benches/logic_cosim.sp
.include build/benches/clock.spice
.include benches/sensor.sp

* supplies and reference
vsupply vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vrefd 20

* enable and clock
* EN rises at 11.2 us, between clock edges, and the reading due 1 ms later is the one at the end of the 202nd clock period
venable enable 0 pwl(0 0 11.2u 0 11.205u {vdd})
renable enable en 1k
* The clock has 0.1 ns edges, as from an on-chip buffer, and every edge is a point of its own
* PWL source, since ngspice loses some edges of a repeating source and its flops then race.
xclock clock bench_clock
rclock clock clk 1k

* reference current, switched with EN by the chip, with 20 Mohm across it
ireference vdd iref pwl(0 0 11.2u 0 11.205u 5u)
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

* sensor and external leg
* the sensor is at 96 C, +15 mV across the bridge, until 1.2 ms and then at 0 C, balanced
* The balanced part lasts 1 ms. After 0.8 ms the filter's tail still held 0.36 mV of the
* 300 mV step, which read the gain 0.12 % low. The filter's time constant of 112 us leaves about
* 0.06 mV after 1 ms.
vtemperature temperature 0 pwl(0 96 1.2m 96 1.201m 0)
xsensor posst sig negst temperature sensor_bridge

xdut vdd 0 en clk stim7 stim6 stim5 stim4 stim3 stim2 stim1 stim0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ iref vrefd posst sig negst out ready durtrim

* output load of the next stage
cload out 0 1p

.control
set num_threads=1
* Keep the trtol of 1 that the logic's d_cosim instance sets. With xtrtol 7 the balanced output
* moved by 0.8 mV at tt, while at trtol 1 a balanced deck came within 13 uV of one at reltol 1e-4.
save v(out) v(vrefd) v(sig) v(xdut.mid) v(ready) v(xdut.amp)
tran 50n 2.2m

let output = v(out) - v(vrefd)
let bridge = v(sig) - v(xdut.mid)
let amplifier = v(xdut.amp) - v(vrefd)

* readings at the end of phase 2
meas tran out_wake find output at=1009.95u
meas tran out_final find output at=1199.95u
meas tran out_balanced find output at=2199.95u
meas tran amp_final find amplifier at=1199.95u
meas tran amp_balanced find amplifier at=2199.95u
meas tran bridge_final avg bridge from=1150u to=1200u
meas tran bridge_balanced avg bridge from=2150u to=2200u
meas tran ready_time when v(ready)=0.9 rise=1

let step = out_final - out_balanced
let settle_pct = 100*abs(out_wake - out_final)/abs(step)
let gain = step/(bridge_final - bridge_balanced)
let amp_gain = (amp_final - amp_balanced)/(bridge_final - bridge_balanced)
let ready_ms = ready_time*1e3
let offset_uv = 1e6*out_balanced/20

* the filter's own offset at balance, referred to the bridge
let filter_offset_uv = 1e6*(out_balanced - amp_balanced)/amp_gain
print settle_pct gain amp_gain ready_ms offset_uv filter_offset_uv
.endc
.end
