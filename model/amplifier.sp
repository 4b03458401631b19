Model blocks: the CDS amplifier's gain, trim weight and offset, three copies driven apart

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/cds_amp.spice"
.include "@ROOT@/build/benches/clock.spice"

* supplies and reference
vsupply vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vrefd 20

* clock, enable at 10 us and the amplifier running from the 10th edge after it, as the sequencer does
xclock clock bench_clock
rclock clock clk 1k
venable en 0 pwl(0 0 10.005u 0 10.01u {vdd})
vrun run 0 pwl(0 0 50.005u 0 50.01u {vdd})
vhold hold 0 0
xphases clk run hold a1 a1b a1e a1eb a2 a2b a2e a2eb f1 f1b f1e f1eb f2 f2b f2e f2eb reset resetb vdd 0 clockgen

* one copy
* The bridge halves have 175 ohm of source resistance each, the trim DAC about 100 ohm, and AMP
* carries the filter's input capacitor as well as its wire.
.subckt amplifier_copy en vdd vrefd a1 a1b a1e a1eb a2 a2b amp difference=0 trim=0
ireference vdd iref pwl(0 0 10.005u 0 10.01u 5u)
rsource iref 0 20meg
xbias iref en ib_stim ib_trim ib_amp ib_filt1 ib_filt2 ib_casc vdd 0 bias
vmid mid_source 0 0.09
vsig sig_source mid_source {difference}
rmid mid_source mid 175
rsig sig_source sig 175
vtrim trim_source vrefd {trim}
rtrim trim_source vtrim 100
cvtrim vtrim 0 50f
xamp sig mid vtrim vrefd amp amp ib_amp en a1 a1b a1e a1eb a2 a2b vdd 0 cds_amp
camp amp 0 150f
.ends amplifier_copy

* copies
* 15 mV either way across the bridge, and 40 mV of trim with the bridge balanced
xpositive en vdd vrefd a1 a1b a1e a1eb a2 a2b amp_positive amplifier_copy difference=15m
xnegative en vdd vrefd a1 a1b a1e a1eb a2 a2b amp_negative amplifier_copy difference=-15m
xtrimmed en vdd vrefd a1 a1b a1e a1eb a2 a2b amp_trimmed amplifier_copy trim=40m

.control
set num_threads=1
save amp_positive amp_negative amp_trimmed vrefd xpositive.sig xpositive.mid xnegative.sig xnegative.mid
tran 50n 80u

* outputs at the end of two phase 2s, and the bridge difference over the second period
meas tran positive find v(amp_positive) at=64.95u
meas tran negative find v(amp_negative) at=64.95u
meas tran trimmed find v(amp_trimmed) at=64.95u
meas tran positive_late find v(amp_positive) at=79.95u
meas tran negative_late find v(amp_negative) at=79.95u
meas tran trimmed_late find v(amp_trimmed) at=79.95u
meas tran reference find v(vrefd) at=79.95u
let positive_difference = v(xpositive.sig) - v(xpositive.mid)
let negative_difference = v(xnegative.sig) - v(xnegative.mid)
meas tran bridge_positive avg positive_difference from=75u to=80u
meas tran bridge_negative avg negative_difference from=75u to=80u

let cds_gain = (positive_late - negative_late)/(bridge_positive - bridge_negative)
let cds_offset = (positive_late + negative_late)/2 - reference
let cds_trim_gain = (trimmed_late - (positive_late + negative_late)/2)/40m
let cds_drift = (positive_late - negative_late) - (positive - negative)
print cds_gain cds_offset cds_trim_gain cds_drift
.endc
.end
