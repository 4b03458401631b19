Stimulus DAC at the bridge, settled current at each of the 256 STIM codes

.include spice/stim_dac.spice
.include build/logic/durtrim_logic.spice
.include benches/sensor.sp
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
* STIM counts up one code every 4 us, bit k a square wave of period 2^(k+1) x 4 us with 10 ns edges.
vstim0 stim0 0 pulse(0 {vdd} 4u 10n 10n 3.99u 8u)
vstim1 stim1 0 pulse(0 {vdd} 8u 10n 10n 7.99u 16u)
vstim2 stim2 0 pulse(0 {vdd} 16u 10n 10n 15.99u 32u)
vstim3 stim3 0 pulse(0 {vdd} 32u 10n 10n 31.99u 64u)
vstim4 stim4 0 pulse(0 {vdd} 64u 10n 10n 63.99u 128u)
vstim5 stim5 0 pulse(0 {vdd} 128u 10n 10n 127.99u 256u)
vstim6 stim6 0 pulse(0 {vdd} 256u 10n 10n 255.99u 512u)
vstim7 stim7 0 pulse(0 {vdd} 512u 10n 10n 511.99u 1024u)

* code probe for the bench's own check
bcode stim_code 0 v = (v(stim0) + 2*v(stim1) + 4*v(stim2) + 8*v(stim3) + 16*v(stim4) + 32*v(stim5) + 64*v(stim6) + 128*v(stim7))/{vdd}

vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0

* decoders, the logic's own gates
xdecoders stim5 stim6 stim7 trim5 trim6 trim7
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6
+ vdd vss durtrim_decoders

* bias, its unused branches fed from VDD
xbias iref en ib_stim vdd vdd vdd vdd ib_casc vdd vss bias

* stimulus DAC
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 stim0 stim1 stim2 stim3 stim4
+ en ib_stim ib_casc vrefd posst vdd vss stim_dac

* bridge, balanced with the sensor at 0 C
vposst posst top 0
xbridge top mid vss bridge
vtemperature temperature 0 0
xsensor top sig vss temperature sensor_bridge

* Plain Newton never converges in the servo loop, even from a nodeset near the answer, so the
* operating points skip it and start with gmin stepping. Keep gmin stepping, since source stepping
* failed at 39 codes of ss_cold sample 8, and ngspice's transient op then stopped 10 us in with the
* servo still off.
* Step the codes in one transient rather than taking an operating point at each. Under signoff's
* HSPICE compatibility mode every operating point starts cold and takes about 900 Newton iterations,
* where a code step settles in about 150. The codes below 8 are still operating points.
.option noopiter

.control
set num_threads=1
save vposst#branch xdac.gate stim_code

* Create every variable before the first analysis, so that it outlives the analyses' plots.
let supply = @vsupply[dc]
let code = 0
let rest = 0
let bit = 0
let level = 0
let current = 0
let late = 0
let applied = 0
let early = 0
let settling = 0
let worst_settling = 0
let settling_na = 0
let posst_code0_na = 0
let posst_code1_na = 0

* codes 8 to 255
* The count starts at code 0, and the readings start at code 8. The 200 ns step limit keeps the
* settling tail resolved. Each reading is the last point of the even 200 ns grid before the next
* code's edges, and the point 1 us earlier shows that the servo has settled.
tran 200n 1024u
linearize vposst#branch stim_code
let currents = vposst#branch
let codes = stim_code
let code = 8
while code < 256
  let late = 20*(code + 1) - 1
  let early = late - 5
  let current = currents[late]
  let applied = codes[late]
  if abs(applied - code) gt 0.01
    echo "error: the code inputs read $&applied at code $&code"
    quit 1
  end
  let settling = abs(current - currents[early])
  if settling gt worst_settling
    let worst_settling = settling
  end
  echo "stim_point $&code $&current"
  let code = code + 1
end
let settling_na = worst_settling*1e9
if worst_settling gt 20e-9
  echo "error: the excitation moved $&settling_na nA in the last microsecond of a code, over 0.01 LSB"
  quit 1
end

* codes 0 to 7
* Take these as operating points, since at 2 to 6 uA the servo needs more than a code's 4 us to
* come off the rail that it sits on at code 0.
let code = 0
while code < 8
  let rest = code
  let bit = 0
  while bit < 8
    let level = supply*(rest - 2*floor(rest/2))
    alter vstim$&bit pulse = [ $&level $&level 0 10n 10n 1u 2u ]
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let current = i(vposst)
  echo "stim_point $&code $&current"
  if code eq 0
    let posst_code0_na = current*1e9
  end
  if code eq 1
    let posst_code1_na = current*1e9
  end
  let code = code + 1
end
print posst_code0_na posst_code1_na settling_na

* power-down at code 255, with the reference source off as the chip turns it off
let bit = 0
while bit < 8
  alter vstim$&bit pulse = [ $&supply $&supply 0 10n 10n 1u 2u ]
  let bit = bit + 1
end
alter venable dc = 0
alter ireference dc = 0
op
let powerdown_gate_v = v(xdac.gate)
let powerdown_posst_na = i(vposst)*1e9
print powerdown_gate_v powerdown_posst_na
.endc

.end
