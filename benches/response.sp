Whole channel: DC gain and response to a 2 kHz bridge signal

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
* The sensor is at 0 C, balanced, until 0.5 ms, then at 96 C, +15 mV across the bridge, and from
* 1.3 ms it swings by 30 K at 2 kHz about 96 C. The held part and the lead-in to the swing last 0.7 ms
* or more, which settles the filter to 0.1 %, and the swing starts at its zero to add no step.
btemperature temperature 0 v = time < 0.5m ? 0 : (time < 1.3m ? 96 : 96 + 30*sin(2*pi*2k*(time - 1.3m)))
xsensor posst sig negst temperature sensor_bridge

xdut vdd 0 en clk stim7 stim6 stim5 stim4 stim3 stim2 stim1 stim0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ iref vrefd posst sig negst out ready durtrim

* output load of the next stage
cload out 0 1p

.control
set num_threads=1
save v(out) v(vrefd) v(sig) v(xdut.mid)
tran 50n 2.5m

let output = v(out) - v(vrefd)
let bridge = v(sig) - v(xdut.mid)

* DC gain, from the held and the balanced readings at the end of phase 2, as the top bench takes it
meas tran out_balanced find output at=499.95u
meas tran bridge_balanced avg bridge from=450u to=500u
meas tran out_held find output at=1299.95u
meas tran bridge_held avg bridge from=1250u to=1300u
let dc_gain = (out_held - out_balanced)/(bridge_held - bridge_balanced)

* 2 kHz components over one whole period, begun 0.7 ms after the swing starts
let out_swing = output - out_held
let bridge_swing = bridge - bridge_held
let out_cosine = out_swing*cos(2*pi*2k*time)
let out_sine = out_swing*sin(2*pi*2k*time)
let bridge_cosine = bridge_swing*cos(2*pi*2k*time)
let bridge_sine = bridge_swing*sin(2*pi*2k*time)
meas tran out_c integ out_cosine from=2m to=2.5m
meas tran out_s integ out_sine from=2m to=2.5m
meas tran bridge_c integ bridge_cosine from=2m to=2.5m
meas tran bridge_s integ bridge_sine from=2m to=2.5m
let ac_gain = sqrt(out_c^2 + out_s^2)/sqrt(bridge_c^2 + bridge_s^2)

let drop_db = 20*log10(dc_gain/ac_gain)
let bridge_peak_mv = 1e3*sqrt(bridge_c^2 + bridge_s^2)/0.25m
print dc_gain ac_gain drop_db bridge_peak_mv
.endc
.end
