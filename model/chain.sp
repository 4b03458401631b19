Model blocks: the channel from the bridge to OUT on transistors, two copies driven apart

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/cds_amp.spice"
.include "@ROOT@/spice/biquad.spice"
.include "@ROOT@/build/benches/clock.spice"

* supplies and reference
vsupply vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vrefd 20

* clock and sequence
* The bias starts at 10 us, the amplifier at the 10th edge after it and the filter at the 12th, as the sequencer does.
xclock clock bench_clock
rclock clock clk 1k
venable en 0 pwl(0 0 10.005u 0 10.01u {vdd})
vamplify amp_run 0 pwl(0 0 50.005u 0 50.01u {vdd})
vfilter filt_run 0 pwl(0 0 60.005u 0 60.01u {vdd})

* one copy, as wired in durtrim
* The bridge halves have 175 ohm of source resistance each and the trim DAC about 100 ohm.
.subckt chain_copy en clk amp_run filt_run vdd vrefd out sig mid difference=0
ireference vdd iref pwl(0 0 10.005u 0 10.01u 5u)
rsource iref 0 20meg
xbias iref en ib_stim ib_trim ib_amp ib_filt1 ib_filt2 ib_casc bias_vdd 0 bias
xphases clk amp_run filt_run a1 a1b a1e a1eb a2 a2b a2e a2eb f1 f1b f1e f1eb f2 f2b f2e f2eb reset resetb clock_vdd 0 clockgen
vmid mid_source 0 0.09
vsig sig_source mid_source {difference}
rmid mid_source mid 175
rsig sig_source sig 175
vtrim trim_source vrefd 0
rtrim trim_source vtrim 100
xamp sig mid vtrim vrefd amp amp ib_amp en a1 a1b a1e a1eb a2 a2b amp_vdd 0 cds_amp
xfilter amp out vrefd stage1 stage1 out ib_filt1 ib_filt2 en f1 f1b f1e f1eb f2 f2b f2e f2eb reset resetb filter_vdd 0 biquad

* block supplies, for the current of each
vbias vdd bias_vdd 0
vclock vdd clock_vdd 0
vamplifier vdd amp_vdd 0
vfilter vdd filter_vdd 0
cvtrim vtrim 0 50f
camp amp 0 50f
cout out 0 100f
cload out 0 1p
.ends chain_copy

* copies, 15 mV either way across the bridge
xpositive en clk amp_run filt_run vdd vrefd out_positive sig_positive mid_positive chain_copy difference=15m
xnegative en clk amp_run filt_run vdd vrefd out_negative sig_negative mid_negative chain_copy difference=-15m

.control
set num_threads=1
save out_positive out_negative sig_positive mid_positive sig_negative mid_negative vrefd vsupply#branch vreference#branch
save v.xpositive.vbias#branch v.xpositive.vclock#branch v.xpositive.vamplifier#branch v.xpositive.vfilter#branch
tran 50n 0.95m

* The filter has had 0.89 ms from its start, near 8 time constants of its 112 us envelope.
meas tran positive find v(out_positive) at=949.95u
meas tran negative find v(out_negative) at=949.95u
let positive_difference = v(sig_positive) - v(mid_positive)
let negative_difference = v(sig_negative) - v(mid_negative)
meas tran bridge_positive avg positive_difference from=900u to=950u
meas tran bridge_negative avg negative_difference from=900u to=950u
meas tran chain_supply avg vsupply#branch from=900u to=950u
meas tran chain_reference avg vreference#branch from=900u to=950u

meas tran bias_current avg v.xpositive.vbias#branch from=900u to=950u
meas tran clock_current avg v.xpositive.vclock#branch from=900u to=950u
meas tran amplifier_current avg v.xpositive.vamplifier#branch from=900u to=950u
meas tran filter_current avg v.xpositive.vfilter#branch from=900u to=950u

let channel_gain = (positive - negative)/(bridge_positive - bridge_negative)
let chain_current = (abs(chain_supply) + abs(chain_reference))/2
print channel_gain chain_current bias_current clock_current amplifier_current filter_current
.endc
.end
