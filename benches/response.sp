Whole channel: DC gain and response to a 2 kHz bridge signal

.include spice/stim_dac.spice
.include spice/trim_dac.spice
.include spice/cds_amp.spice
.include spice/biquad.spice
.include spice/durtrim.spice
.include build/logic/durtrim_logic.spice

* supplies and reference
vsupply vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vrefd 20

* enable and clock
venable enable 0 pwl(0 0 11.2u 0 11.205u {vdd})
renable enable en 1k
* The clock has 0.1 ns edges, as from an on-chip buffer. With 5 ns edges ngspice
* stepped across the sequencer's clock edge and its flops raced through.
vclock clock 0 pulse(0 {vdd} 0 0.1n 0.1n 2.4999u 5u)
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

* bridge, the external leg and the sensor
* the sensor holds +15 mV across the bridge until 0.9 ms, then swings about balance at 2 kHz, about 5 mV peak
bimbalance imbalance 0 v = time < 0.9m ? 0.37 : 0.115*sin(2*pi*2k*(time - 0.9m))
rexternal posst sig 350
bsensor sig negst i=v(sig,negst)/(350*(1+v(imbalance)))

xdut vdd 0 en clk stim7 stim6 stim5 stim4 stim3 stim2 stim1 stim0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ iref vrefd posst sig negst out ready durtrim

* output load of the next stage
cload out 0 1p

.control
set num_threads=1
save v(out) v(vrefd) v(sig) v(xdut.mid)
tran 50n 2m

let output = v(out) - v(vrefd)
let bridge = v(sig) - v(xdut.mid)

* DC gain, from the held imbalance and the mean over one whole period of the swing
meas tran out_held find output at=899.95u
meas tran bridge_held avg bridge from=850u to=900u
meas tran out_mean avg output from=1.5m to=2m
meas tran bridge_mean avg bridge from=1.5m to=2m
let dc_gain = (out_held - out_mean)/(bridge_held - bridge_mean)

* 2 kHz components over the same period, begun 0.6 ms after the swing starts
let out_cosine = output*cos(2*pi*2k*time)
let out_sine = output*sin(2*pi*2k*time)
let bridge_cosine = bridge*cos(2*pi*2k*time)
let bridge_sine = bridge*sin(2*pi*2k*time)
meas tran out_c integ out_cosine from=1.5m to=2m
meas tran out_s integ out_sine from=1.5m to=2m
meas tran bridge_c integ bridge_cosine from=1.5m to=2m
meas tran bridge_s integ bridge_sine from=1.5m to=2m
let ac_gain = sqrt(out_c^2 + out_s^2)/sqrt(bridge_c^2 + bridge_s^2)

let drop_db = 20*log10(dc_gain/ac_gain)
let bridge_peak_mv = 1e3*sqrt(bridge_c^2 + bridge_s^2)/0.25m
print dc_gain ac_gain drop_db bridge_peak_mv
.endc
.end
