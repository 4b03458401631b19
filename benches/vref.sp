Trim DAC output, settled at each of the 256 TRIM codes

.include spice/trim_dac.spice
.include build/logic/durtrim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 0.6
rreference reference vrefd 20

* reference current, a source with 20 Mohm across it
ireference vdd iref 5u
rsource vdd iref 20meg

* enable
venable en 0 {vdd}

* code inputs
* The codes step up in 4 us slots, from code 0 at the operating point at time 0. Each bit moves in
* a 10 ns ramp at the start of a slot. The sources depend on time alone, as in the dac bench.
.param slot=4u
.func bit(n, k) = {floor(n/2^k) - 2*floor(n/2^(k + 1))}
.func level(t, k) = {bit(max(floor(t/slot) - 1, 0), k) + (bit(floor(t/slot), k) - bit(max(floor(t/slot) - 1, 0), k))*min(1, (t - slot*floor(t/slot))/10n)}
btrim0 trim0 0 v = {vdd}*level(time, 0)
btrim1 trim1 0 v = {vdd}*level(time, 1)
btrim2 trim2 0 v = {vdd}*level(time, 2)
btrim3 trim3 0 v = {vdd}*level(time, 3)
btrim4 trim4 0 v = {vdd}*level(time, 4)
btrim5 trim5 0 v = {vdd}*level(time, 5)
btrim6 trim6 0 v = {vdd}*level(time, 6)
btrim7 trim7 0 v = {vdd}*level(time, 7)

* slot boundaries
* The code sources set no breakpoints, so this source sets one at every slot boundary. Each reading
* is then a time point of its own, the last of its code before the next code's edge.
vslot slot_mark 0 pwl(0 0 {slot} 1) r=0
rslot slot_mark 0 1k

* code probe for the bench's own check
bcode trim_code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) + 64*v(trim6) + 128*v(trim7))/{vdd}

vstim5 stim5 0 0
vstim6 stim6 0 0
vstim7 stim7 0 0

* decoders, the logic's own gates
xdecoders stim5 stim6 stim7 trim5 trim6 trim7
+ stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ vdd vss durtrim_decoders

* bias, its unused branches fed from VDD
xbias iref en vdd ib_trim vdd vdd vdd vdd vdd vss bias

* trim DAC, loaded by the amplifier's 0.5 pF
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 trim0 trim1 trim2 trim3 trim4
+ en ib_trim vrefd vtrim vdd vss trim_dac
cload vtrim vss 0.5p

* The servo loops reach their operating point only by gmin stepping, so skip the direct Newton
* attempt.
.option noopiter

* Under signoff's HSPICE compatibility mode every operating point starts cold and takes about 220
* Newton iterations, so only code 0 is an operating point. The transient only carries the solution
* from each code to the next, and only the settled end of each code is read. Backward Euler
* (maxord 1) with the truncation error left unchecked (trtol 1000) takes steps of up to 1 us, which
* damp a code's step in seven time points. No reading depends on the path to it, and each must
* have moved by less than 3 uV, under 0.01 LSB, over its last microsecond.
.option maxord=1 trtol=1000

.control
set num_threads=1
save vtrim vrefd xdac.xloop.iout xdac.xloop.dump trim_code
save @m.xdac.xloop.xamp.xdrive.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xloop.xamp.xsource.msky130_fd_pr__pfet_01v8_lvt[id]

* Create every variable before the first analysis, so that it outlives the analyses' plots.
let min_step = 1
let max_error = 0
let min_drive = 1
let min_source = 1
let previous = 0
let low = 0
let code = 0
let index = 0
let last = 0
let applied = 0
let following = 0
let output = 0
let error = 0
let drive = 0
let source = 0
let step = 0
let settling = 0
let worst_settling = 0
let settling_uv = 0
let found = 0
let min_step_uv = 0
let max_iout_dump_uv = 0
let min_output_stage_ua = 0
let min_source_ua = 0
let trim_low_mv = 0
let trim_high_mv = 0

* all codes
* Each reading is the point on the 1 us grid at the end of its code's slot, and the point 1 us
* earlier shows that the loop has settled.
tran 1u 1024u 0 1u
linearize
let outputs = vtrim - vrefd
let errors = abs(xdac.xloop.iout - xdac.xloop.dump)
let drives = @m.xdac.xloop.xamp.xdrive.msky130_fd_pr__nfet_01v8[id]
let sources = @m.xdac.xloop.xamp.xsource.msky130_fd_pr__pfet_01v8_lvt[id]
let codes = trim_code
let last = length(codes) - 1

* A vector that the circuit lacks leaves its let undone, so count what was made.
let found = length(outputs) + length(errors) + length(drives) + length(sources)
if found ne 4*length(codes)
  echo "error: the circuit lacks a node or device current that the bench reads"
  quit 1
end

* read each code where the probe steps to the next
while index le last
  let applied = codes[index]
  if index lt last
    let following = codes[index + 1]
  else
    let following = applied + 1
  end
  if abs(following - applied) gt 0.5
    if abs(applied - code) gt 0.01
      echo "error: the code inputs read $&applied at the end of code $&code"
      quit 1
    end
    let output = outputs[index]
    let error = errors[index]
    let drive = drives[index]
    let source = sources[index]
    let settling = abs(output - outputs[index - 1])
    if settling gt worst_settling
      let worst_settling = settling
    end
    echo "trim_point $&code $&output $&error $&drive $&source"
    if code gt 0
      let step = output - previous
      if step lt min_step
        let min_step = step
      end
    else
      let low = output
    end
    if error gt max_error
      let max_error = error
    end
    if drive lt min_drive
      let min_drive = drive
    end
    if source lt min_source
      let min_source = source
    end
    let previous = output
    let code = code + 1
  end
  let index = index + 1
end
if code ne 256
  echo "error: the transient read $&code of the 256 codes"
  quit 1
end
let settling_uv = worst_settling*1e6
if worst_settling gt 3e-6
  echo "error: VTRIM moved $&settling_uv uV in the last microsecond of a code"
  quit 1
end

let min_step_uv = min_step*1e6
let max_iout_dump_uv = max_error*1e6
let min_output_stage_ua = min_drive*1e6
let min_source_ua = min_source*1e6
let trim_low_mv = low*1e3
let trim_high_mv = previous*1e3
print min_step_uv max_iout_dump_uv min_output_stage_ua min_source_ua trim_low_mv trim_high_mv settling_uv
.endc

.end
