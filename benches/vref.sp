Trim DAC output, operating point at each of the 256 TRIM codes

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

* code inputs, set by the loop below
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0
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

* Plain Newton from a zero start never converges in this circuit, so every op would fail
* it first and then step gmin. Skip the failing start.

* The servo loops reach their operating point only by gmin stepping, so skip the direct
* Newton attempt at each code. It saves about a quarter of the run and changes no result.
.option noopiter

.control
set num_threads=1
save vtrim vrefd xdac.xloop.iout xdac.xloop.dump

let supply = @vsupply[dc]
let min_step = 1
let max_error = 0
let min_drive = 1
let min_source = 1
let previous = 0
let low = 0
let code = 0
while code < 256
  let rest = code
  let bit = 0
  while bit < 8
    let level = supply*(rest - 2*floor(rest/2))
    alter vtrim$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let output = v(vtrim) - v(vrefd)
  let error = abs(v(xdac.xloop.iout) - v(xdac.xloop.dump))
  let drive = @m.xdac.xloop.xamp.xdrive.msky130_fd_pr__nfet_01v8[id]
  let source = @m.xdac.xloop.xamp.xsource.msky130_fd_pr__pfet_01v8_lvt[id]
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

let min_step_uv = min_step*1e6
let max_iout_dump_uv = max_error*1e6
let min_output_stage_ua = min_drive*1e6
let min_source_ua = min_source*1e6
let trim_low_mv = low*1e3
let trim_high_mv = previous*1e3
print min_step_uv max_iout_dump_uv min_output_stage_ua min_source_ua trim_low_mv trim_high_mv
.endc

.end
