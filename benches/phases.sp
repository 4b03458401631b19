Clock generator on the switches it drives in the channel: non-overlap of both phase pairs

.include spice/cds_amp.spice
.include spice/biquad.spice
.include build/benches/clock.spice

* supplies and reference
vsupply vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vrefd 20

* reference current, a source with 20 Mohm across it
ireference vdd iref 5u
rsource iref 0 20meg

* enable and clock
venable enable 0 {vdd}
renable enable bias_en 1k
* The clock has 0.1 ns edges, as from an on-chip buffer, and every edge is a point of its own
* PWL source, as in the whole-channel benches.
xclock clock bench_clock
rclock clock clk 1k

* run inputs
* Each rises 0.3 ns after a rising clock edge, as from the sequencer's flops, AMP_RUN at 5 us and
* FILT_RUN at 10 us.
vamp_run amp_run_source 0 pwl(0 0 5.0003u 0 5.0004u {vdd})
ramp_run amp_run_source amp_run 1k
vfilt_run filt_run_source 0 pwl(0 0 10.0003u 0 10.0004u {vdd})
rfilt_run filt_run_source filt_run 1k

* bias, its unused branches fed from VDD
xbias iref bias_en vdd vdd ib_amp ib_filt1 ib_filt2 vdd vdd 0 bias

* balanced bridge at STIM = 255, each node 175 ohm from a 90 mV source
vbridge bridge 0 0.09
rsig bridge sig 175
rmid bridge mid 175

* trim level at VREFD
rtrim vrefd vtrim 1k

* clock generator, amplifier and filter, wired as in the channel
xclock_generator clk amp_run filt_run amp1 amp1b amp1e amp1eb amp2 amp2b amp2e amp2eb
+ filt1 filt1b filt1e filt1eb filt2 filt2b filt2e filt2eb reset resetb vdd 0 clockgen
xamp sig mid vtrim vrefd amp amp ib_amp bias_en amp1 amp1b amp1e amp1eb amp2 amp2b vdd 0 cds_amp
xfilter amp out vrefd stage1 stage1 out ib_filt1 ib_filt2 bias_en filt1 filt1b filt1e filt1eb filt2 filt2b filt2e filt2eb
+ reset resetb vdd 0 biquad

* wire loads of the channel
cvtrim vtrim 0 50f
camp amp 0 50f
cout out 0 100f

* output load of the next stage
cload out 0 1p

* Tighten reltol and chgtol, since at the defaults the gaps at tt read 42 to 67 ps short of a run at
* reltol 1e-5, chgtol 1e-17 and 0.1 ns steps. These settings came within 0.4 ps of that run.
.options reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save v(vdd) v(amp1) v(amp1b) v(amp1e) v(amp1eb) v(amp2) v(amp2b) v(amp2e) v(amp2eb)
save v(filt1) v(filt1b) v(filt1e) v(filt1eb) v(filt2) v(filt2b) v(filt2e) v(filt2eb)
tran 10n 31u

meas tran supply find v(vdd) at=1u
let low = 0.1*supply
let high = 0.9*supply

* A gap runs from the later of the ending phase's NMOS gate falling through 10 % and its PMOS gate
* rising through 90 %, to the earlier of the starting early phase's NMOS gate rising through 10 % and
* PMOS gate falling through 90 %. Phase 1 ends at the falling clock edges from 12.5 us and phase 2
* at the rising edges from 15 us, where both pairs run.
* The amplifier has no early phase-2 switch, so its gap from phase 1 to phase 2 is timed to the early
* line that the clock generator drives unloaded, which turns on two stages before the switches' line.
* So this gap, the smallest of the four, is shorter than the one at the amplifier's switches.
* Each crossing is timed from its clock edge, since meas keeps only seven digits of an absolute time,
* which is 10 ps at 12.5 us. An edge must come within 1 us of its clock edge.
let outside = 0
foreach pair amp filt
  let k = 0
  while k < 4

    * phase 1 to phase 2
    let edge = 12.5u + 5u*k
    meas tran {$pair}_n1_off$&k trig at=$&edge targ v({$pair}1) val=$&low fall=1 td=$&edge
    meas tran {$pair}_p1_off$&k trig at=$&edge targ v({$pair}1b) val=$&high rise=1 td=$&edge
    meas tran {$pair}_n2_on$&k trig at=$&edge targ v({$pair}2e) val=$&low rise=1 td=$&edge
    meas tran {$pair}_p2_on$&k trig at=$&edge targ v({$pair}2eb) val=$&high fall=1 td=$&edge
    let {$pair}_1to2_off$&k = max({$pair}_n1_off$&k, {$pair}_p1_off$&k)
    let {$pair}_1to2_on$&k = min({$pair}_n2_on$&k, {$pair}_p2_on$&k)
    let {$pair}_1to2_gap$&k = {$pair}_1to2_on$&k - {$pair}_1to2_off$&k
    let outside = outside + (max({$pair}_1to2_off$&k, max({$pair}_n2_on$&k, {$pair}_p2_on$&k)) gt 1u)

    * phase 2 to phase 1
    let edge = 15u + 5u*k
    meas tran {$pair}_n2_off$&k trig at=$&edge targ v({$pair}2) val=$&low fall=1 td=$&edge
    meas tran {$pair}_p2_off$&k trig at=$&edge targ v({$pair}2b) val=$&high rise=1 td=$&edge
    meas tran {$pair}_n1_on$&k trig at=$&edge targ v({$pair}1e) val=$&low rise=1 td=$&edge
    meas tran {$pair}_p1_on$&k trig at=$&edge targ v({$pair}1eb) val=$&high fall=1 td=$&edge
    let {$pair}_2to1_off$&k = max({$pair}_n2_off$&k, {$pair}_p2_off$&k)
    let {$pair}_2to1_on$&k = min({$pair}_n1_on$&k, {$pair}_p1_on$&k)
    let {$pair}_2to1_gap$&k = {$pair}_2to1_on$&k - {$pair}_2to1_off$&k
    let outside = outside + (max({$pair}_2to1_off$&k, max({$pair}_n1_on$&k, {$pair}_p1_on$&k)) gt 1u)

    let k = k + 1
  end

  * smallest gap of each direction
  * Every edge is named here, so that an edge that was not measured leaves no figure.
  let {$pair}_1to2_ps = 1e12*min(min({$pair}_1to2_gap0, {$pair}_1to2_gap1), min({$pair}_1to2_gap2, {$pair}_1to2_gap3))
  let {$pair}_2to1_ps = 1e12*min(min({$pair}_2to1_gap0, {$pair}_2to1_gap1), min({$pair}_2to1_gap2, {$pair}_2to1_gap3))
end

let nonoverlap_ps = min(min(amp_1to2_ps, amp_2to1_ps), min(filt_1to2_ps, filt_2to1_ps))
if outside gt 0
  echo "phases: an edge missed its clock edge by 1 us or more"
else
  print amp_1to2_ps amp_2to1_ps filt_1to2_ps filt_2to1_ps nonoverlap_ps
end
.endc
.end
