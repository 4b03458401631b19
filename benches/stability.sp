Loop gain of each feedback loop, by Middlebrook's voltage and current injection

.include spice/stim_dac.spice
.include spice/trim_dac.spice
.include spice/cds_amp.spice
.include spice/biquad.spice
.include build/logic/durtrim_logic.spice
.include benches/sensor.sp

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 0.6
rreference reference vrefd 20
venable en 0 {vdd}

* reference current, a source with 20 Mohm across it
ireference vdd iref 5u
rsource vdd iref 20meg

* bias, its unused branches fed from VDD
xbias iref en ib_stim ib_trim vdd vdd vdd ib_casc vdd vss bias

* code inputs, set by the loop below
vstim0 stim0 0 0
vstim1 stim1 0 0
vstim2 stim2 0 0
vstim3 stim3 0 0
vstim4 stim4 0 0
vstim5 stim5 0 0
vstim6 stim6 0 0
vstim7 stim7 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0

* decoders, the logic's own gates
xdecoders stim5 stim6 stim7 trim5 trim6 trim7
+ stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6
+ vdd vss durtrim_decoders

* Each loop is broken at an op-amp output. The voltage source sits between the output (drive side)
* and its load, and the current source feeds the drive side. Both carry no DC, so the loop stays
* closed at its operating point, and every real load stays in place.

* stimulus servo, broken between the op-amp output and the mirror gate
xstimulus stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ stim0 stim1 stim2 stim3 stim4 en ib_stim ib_casc vrefd posst stimulus_drive stimulus_load vdd vss stim_servo
vstimulus_voltage stimulus_load stimulus_drive dc 0 ac 0
istimulus_current 0 stimulus_drive dc 0 ac 0
xbridge posst mid vss bridge
vtemperature temperature 0 0
xsensor posst sig vss temperature sensor_bridge

* trim loop, broken between the op-amp output and Rf, loaded by the amplifier's 0.5 pF
xtrim trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6
+ trim0 trim1 trim2 trim3 trim4 en ib_trim vrefd trim_drive trim_load vdd vss trim_loop
vtrim_voltage trim_load trim_drive dc 0 ac 0
itrim_current 0 trim_drive dc 0 ac 0
cload trim_load vss 0.5p

* The amplifier and the filter are held in one phase by static levels, with one set of blocks
* for each phase. Each set has its own reference source, so that no probe reaches another set.
* A held integrator has no DC path to its summing node, so a 1 Gohm resistor from each output
* sets the operating point, far below the loop's own admittance at the crossing.

* phase 1 set: amplifier autozeroing, filter in phase 1
vreference_one reference_one 0 0.6
rreference_one reference_one vrefd_one 20
ireference_one vdd iref_one 5u
rsource_one vdd iref_one 20meg
xbias_one iref_one en vdd vdd ib_amplifier_one ib_first_one ib_second_one vdd vdd vss bias
vbridge_one bridge_one 0 0.09
rsig_one bridge_one sig_one 175
rmid_one bridge_one mid_one 175
xamplifier_one sig_one mid_one vrefd_one vrefd_one amplifier_one_drive amplifier_one_load ib_amplifier_one en
+ vdd vss vdd vss vss vdd vdd vss cds_amp
vamplifier_one_voltage amplifier_one_load amplifier_one_drive dc 0 ac 0
iamplifier_one_current 0 amplifier_one_drive dc 0 ac 0
* AMP's wire in durtrim
camplifier_one_wire amplifier_one_load vss 50f
xfilter_one amplifier_one_load second_one_load vrefd_one first_one_drive first_one_load second_one_drive
+ ib_first_one ib_second_one en vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss biquad
vfirst_one_voltage first_one_load first_one_drive dc 0 ac 0
ifirst_one_current 0 first_one_drive dc 0 ac 0
vsecond_one_voltage second_one_load second_one_drive dc 0 ac 0
isecond_one_current 0 second_one_drive dc 0 ac 0
rhold_first_one first_one_load xfilter_one.sum1 1g
rhold_second_one second_one_load xfilter_one.sum2 1g
* OUT's wire in durtrim and the next stage
csecond_one_wire second_one_load vss 100f
csecond_one_next second_one_load vss 1p

* phase 2 set: amplifier amplifying, filter in phase 2
vreference_two reference_two 0 0.6
rreference_two reference_two vrefd_two 20
ireference_two vdd iref_two 5u
rsource_two vdd iref_two 20meg
xbias_two iref_two en vdd vdd ib_amplifier_two ib_first_two ib_second_two vdd vdd vss bias
vbridge_two bridge_two 0 0.09
rsig_two bridge_two sig_two 175
rmid_two bridge_two mid_two 175
xamplifier_two sig_two mid_two vrefd_two vrefd_two amplifier_two_drive amplifier_two_load ib_amplifier_two en
+ vss vdd vss vdd vdd vss vdd vss cds_amp
vamplifier_two_voltage amplifier_two_load amplifier_two_drive dc 0 ac 0
iamplifier_two_current 0 amplifier_two_drive dc 0 ac 0
* AMP's wire in durtrim
camplifier_two_wire amplifier_two_load vss 50f
rhold_amplifier_two amplifier_two_load xamplifier_two.sum 1g
xfilter_two amplifier_two_load second_two_load vrefd_two first_two_drive first_two_load second_two_drive
+ ib_first_two ib_second_two en vss vdd vss vdd vdd vss vdd vss vss vdd vdd vss biquad
vfirst_two_voltage first_two_load first_two_drive dc 0 ac 0
ifirst_two_current 0 first_two_drive dc 0 ac 0
vsecond_two_voltage second_two_load second_two_drive dc 0 ac 0
isecond_two_current 0 second_two_drive dc 0 ac 0
rhold_first_two first_two_load xfilter_two.sum1 1g
rhold_second_two second_two_load xfilter_two.sum2 1g
* OUT's wire in durtrim and the next stage
csecond_two_wire second_two_load vss 100f
csecond_two_next second_two_load vss 1p

.control
set num_threads=1
save stimulus_drive stimulus_load vstimulus_voltage#branch trim_drive trim_load vtrim_voltage#branch
save amplifier_one_drive amplifier_one_load vamplifier_one_voltage#branch
save amplifier_two_drive amplifier_two_load vamplifier_two_voltage#branch
save first_one_drive first_one_load vfirst_one_voltage#branch second_one_drive second_one_load vsecond_one_voltage#branch
save first_two_drive first_two_load vfirst_two_voltage#branch second_two_drive second_two_load vsecond_two_voltage#branch
save xstimulus.xamp.tail @m.xstimulus.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat] xtrim.xamp.tail @m.xtrim.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat] xamplifier_two.xop.tail @m.xamplifier_two.xop.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat] xfilter_two.xop1.tail @m.xfilter_two.xop1.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat] xfilter_two.xop2.tail @m.xfilter_two.xop2.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* cascode window of the amplifier op-amp in both phases
foreach set one two
  save xamplifier_{$set}.xop.mirror xamplifier_{$set}.xop.mirror_low xamplifier_{$set}.xop.first xamplifier_{$set}.xop.first_low
  foreach device xloadd xloado xcascd xcasco
    save @m.xamplifier_{$set}.xop.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
end

let supply = @vsupply[dc]

* tail room of every op-amp, VSD of the tail less its saturation voltage, at the DAC codes 0
op
let headroom_stimulus_mv = 1e3*(supply - v(xstimulus.xamp.tail) - @m.xstimulus.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_trim_mv = 1e3*(supply - v(xtrim.xamp.tail) - @m.xtrim.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_amplifier_mv = 1e3*(supply - v(xamplifier_two.xop.tail) - @m.xamplifier_two.xop.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_first_mv = 1e3*(supply - v(xfilter_two.xop1.tail) - @m.xfilter_two.xop1.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_second_mv = 1e3*(supply - v(xfilter_two.xop2.tail) - @m.xfilter_two.xop2.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print headroom_stimulus_mv headroom_trim_mv headroom_amplifier_mv headroom_first_mv headroom_second_mv
let headroom_min_mv = min(min(min(headroom_stimulus_mv, headroom_trim_mv), min(headroom_amplifier_mv, headroom_first_mv)), headroom_second_mv)
print headroom_min_mv

* The loads' and cascodes' VDS less their saturation voltage, the tightest margin of the amplifier
* op-amp at ss, 1.62 V, -40 C.
let window_load_mv = 1e3
let window_cascode_mv = 1e3
foreach set one two
  let load_mirror_mv = 1e3*(v(xamplifier_{$set}.xop.mirror_low) - @m.xamplifier_{$set}.xop.xloadd.msky130_fd_pr__nfet_01v8[vdsat])
  let load_output_mv = 1e3*(v(xamplifier_{$set}.xop.first_low) - @m.xamplifier_{$set}.xop.xloado.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode_mirror_mv = 1e3*(v(xamplifier_{$set}.xop.mirror) - v(xamplifier_{$set}.xop.mirror_low) - @m.xamplifier_{$set}.xop.xcascd.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode_output_mv = 1e3*(v(xamplifier_{$set}.xop.first) - v(xamplifier_{$set}.xop.first_low) - @m.xamplifier_{$set}.xop.xcasco.msky130_fd_pr__nfet_01v8[vdsat])
  echo "window_load_mirror_{$set}_mv = $&load_mirror_mv"
  echo "window_load_output_{$set}_mv = $&load_output_mv"
  echo "window_cascode_mirror_{$set}_mv = $&cascode_mirror_mv"
  echo "window_cascode_output_{$set}_mv = $&cascode_output_mv"
  let window_load_mv = min(window_load_mv, min(load_mirror_mv, load_output_mv))
  let window_cascode_mv = min(window_cascode_mv, min(cascode_mirror_mv, cascode_output_mv))
end
print window_load_mv window_cascode_mv

* the margin of each loop
* The figures and counts live in the constant plot, since every analysis opens a plot of its own
* and a vector made in one plot can't be read from the next.
setplot const
let pm_stimulus_deg = 0
let pm_trim_deg = 0
let pm_amplifier_deg = 0
let pm_filter_deg = 0
let stimulus_cases = 0
let trim_cases = 0
let amplifier_cases = 0
let filter_cases = 0
let stimulus_read = 0
let trim_read = 0
let amplifier_read = 0
let filter_read = 0
let loop = 0
let code = 0
let rest = 0
let bit = 0
let level = 0

* A case is the loop times 1000 plus the DAC code: 1 stimulus, 2 trim, 3 and 4 the amplifier
* in its two phases, 5 to 8 the filter's first and second op-amp in phases 1 and 2.
foreach case 1001 1031 1032 1064 1096 1128 1160 1192 1224 1255 2000 2255 3000 4000 5000 6000 7000 8000
  let loop = floor($case/1000)
  let code = $case - 1000*loop
  if loop eq 1
    set name = stimulus
  end
  if loop eq 2
    set name = trim
  end
  if loop eq 3
    set name = amplifier_one
  end
  if loop eq 4
    set name = amplifier_two
  end
  if loop eq 5
    set name = first_one
  end
  if loop eq 6
    set name = first_two
  end
  if loop eq 7
    set name = second_one
  end
  if loop eq 8
    set name = second_two
  end

  * both code banks to the code
  let rest = code
  let bit = 0
  while bit < 8
    let level = supply*(rest - 2*floor(rest/2))
    alter vstim$&bit dc = $&level
    alter vtrim$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op

  * voltage injection
  * The sweep starts at 0.1 Hz, below every loop's dominant pole.
  alter @v{$name}_voltage[acmag] = 1
  alter @i{$name}_current[acmag] = 0
  ac dec 20 0.1 1g
  let voltage_ratio = -v({$name}_drive)/v({$name}_load)
  set voltage_plot = $curplot

  * current injection
  alter @v{$name}_voltage[acmag] = 0
  alter @i{$name}_current[acmag] = 1
  ac dec 20 0.1 1g
  let load_current = -i(v{$name}_voltage)
  let current_ratio = (1 - load_current)/load_current
  alter @i{$name}_current[acmag] = 0

  * loop gain
  let ratio = {$voltage_plot}.voltage_ratio
  let gain = (ratio*current_ratio - 1)/(ratio + current_ratio + 2)
  let magnitude = mag(gain)
  let phase = 180/pi*cph(gain)

  * crossing and the peak above it
  * A failed measure keeps the value it had, so each is first given one that it can't take.
  let crossing = 0
  let crossing_phase = 1000
  let peak_above = -1
  meas ac crossing when magnitude=1 fall=1
  meas ac crossing_phase find phase when magnitude=1 fall=1
  let above = 2*crossing
  meas ac peak_above max magnitude from=$&above to=1e9
  let valid = 0
  if (crossing gt 0) and (crossing_phase lt 1000) and (peak_above ge 0)
    let valid = 1
  end

  * margin from the low-frequency phase
  * The margin is referred to the multiple of 180 degrees nearest the phase at the sweep's start,
  * since a loop may invert or not at DC.
  if valid
    let low_phase = phase[0]
    let reference_phase = 180*floor(low_phase/180 + 0.5)
    let margin = 180 + crossing_phase - reference_phase
    let low_gain_db = 20*log10(magnitude[0])
    echo "pm_{$name}_{$&code}_deg = $&margin"
    echo "crossing_{$name}_{$&code}_hz = $&crossing"
    echo "peak_above_crossing_{$name}_{$&code} = $&peak_above"
    echo "low_gain_{$name}_{$&code}_db = $&low_gain_db"
    echo "low_phase_{$name}_{$&code}_deg = $&low_phase"

    * A phase at the start more than 45 degrees from every multiple of 180 degrees gives no
    * reference, and a gain that rises back to 1 above its crossing gives no margin.
    if abs(low_phase - reference_phase) gt 45
      let margin = -360
    end
    if peak_above ge 1
      let margin = -360
    end
  end

  * worst of each loop
  if loop eq 1
    let stimulus_cases = stimulus_cases + 1
    if valid
      if (stimulus_read eq 0) or (margin lt pm_stimulus_deg)
        let pm_stimulus_deg = margin
      end
      let stimulus_read = stimulus_read + 1
    end
  end
  if loop eq 2
    let trim_cases = trim_cases + 1
    if valid
      if (trim_read eq 0) or (margin lt pm_trim_deg)
        let pm_trim_deg = margin
      end
      let trim_read = trim_read + 1
    end
  end
  if (loop eq 3) or (loop eq 4)
    let amplifier_cases = amplifier_cases + 1
    if valid
      if (amplifier_read eq 0) or (margin lt pm_amplifier_deg)
        let pm_amplifier_deg = margin
      end
      let amplifier_read = amplifier_read + 1
    end
  end
  if loop ge 5
    let filter_cases = filter_cases + 1
    if valid
      if (filter_read eq 0) or (margin lt pm_filter_deg)
        let pm_filter_deg = margin
      end
      let filter_read = filter_read + 1
    end
  end
end

* the lowest margin of each loop, printed only where every one of its cases was read
if (stimulus_cases gt 0) and (stimulus_read eq stimulus_cases)
  print pm_stimulus_deg
end
if (trim_cases gt 0) and (trim_read eq trim_cases)
  print pm_trim_deg
end
if (amplifier_cases gt 0) and (amplifier_read eq amplifier_cases)
  print pm_amplifier_deg
end
if (filter_cases gt 0) and (filter_read eq filter_cases)
  print pm_filter_deg
end
.endc

.end
