Whole channel: DC gain and response to a 2 kHz bridge signal

.include spice/stim_dac.spice
.include spice/trim_dac.spice
.include spice/cds_amp.spice
.include spice/biquad.spice
.include spice/durtrim.spice
* The logic runs as its gate netlist in Icarus, as in bench top.
.include benches/logic_cosim.sp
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
* The sensor is at 0 C, balanced, until 0.4 ms, then swings by 30 K at 2 kHz about 96 C, +15 mV
* across the bridge. The balanced reading comes before READY, while the amplifier's offset still
* moves by about 0.1 mV, which is 0.03 % of the swing's mean and 0.003 dB of the drop. The swing
* starts at its zero, and the window of one period begins 0.65 ms later, where the filter's time
* constant of 112 us leaves under 0.1 % of the step in the window's mean.
btemperature temperature 0 v = time < 0.4m ? 0 : 96 + 30*sin(2*pi*2k*(time - 0.4m))
xsensor posst sig negst temperature sensor_bridge

xdut vdd 0 en clk stim7 stim6 stim5 stim4 stim3 stim2 stim1 stim0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ iref vrefd posst sig negst out ready durtrim

* output load of the next stage
cload out 0 1p

.control
set num_threads=1
* The logic's d_cosim instance makes ngspice run at trtol 1. Set it back to 7 here, since the drop
* then moved by 0.014 dB at tt and 0.005 dB at ss_cold in about 60 % of the time.
set xtrtol=7
save v(out) v(vrefd) v(sig) v(xdut.mid)
tran 50n 1.55m

let output = v(out) - v(vrefd)
let bridge = v(sig) - v(xdut.mid)

* readings on an even time grid of the analysis's own step
linearize output bridge

* sample grid at the end of phase 2, as the next stage takes the output
let step = time[1] - time[0]
let stride = floor(5e-6/step + 0.5)

* balanced means over the last ten clock periods before the swing
let first = floor(354.95e-6/step + 0.5)
let out_balanced = 0
let bridge_balanced = 0
let k = 0
while k < 10
  let index = first + stride*k
  let out_balanced = out_balanced + output[index]/10
  let bridge_balanced = bridge_balanced + bridge[index]/10
  let k = k + 1
end

* means and 2 kHz components over one period of the swing, 0.65 ms after it starts
let first = floor(1049.95e-6/step + 0.5)
let count = 100
let out_sum = 0
let bridge_sum = 0
let out_c = 0
let out_s = 0
let bridge_c = 0
let bridge_s = 0
let k = 0
while k < count
  let index = first + stride*k
  let phase = 2*pi*2e3*time[index]
  let out_sum = out_sum + output[index]
  let bridge_sum = bridge_sum + bridge[index]
  let out_c = out_c + output[index]*cos(phase)
  let out_s = out_s + output[index]*sin(phase)
  let bridge_c = bridge_c + bridge[index]*cos(phase)
  let bridge_s = bridge_s + bridge[index]*sin(phase)
  let k = k + 1
end
let last_sample_us = 1e6*time[first + stride*(count - 1)]

* DC gain from the means, and the 2 kHz components, in which the means cancel over a whole period
let dc_gain = (out_sum/count - out_balanced)/(bridge_sum/count - bridge_balanced)
let ac_gain = sqrt(out_c^2 + out_s^2)/sqrt(bridge_c^2 + bridge_s^2)

let drop_db = 20*log10(dc_gain/ac_gain)
let bridge_peak_mv = 1e3*2*sqrt(bridge_c^2 + bridge_s^2)/count
print out_balanced dc_gain ac_gain drop_db bridge_peak_mv last_sample_us
.endc
.end
