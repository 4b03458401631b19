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
* The codes step up in 5 us slots, from code 0 at the operating point at time 0. Code 0 holds one
* slot, code 1 eight, codes 2 to 7 four each, codes 8 to 31 two each and the rest one each, since
* the servo comes off the rail at code 1 and settles slowest at the lowest currents. Each bit moves
* in a 10 ns ramp at the start of a slot. The sources depend on time alone, since bits that follow
* a node made the operating point at ss_cold fall back to source stepping.
.param slot=5u
.func code_at(s) = {s < 1 ? 0 : s < 9 ? 1 : s < 33 ? 2 + floor((s - 9)/4) : s < 81 ? 8 + floor((s - 33)/2) : min(s - 49, 255)}
.func bit(n, k) = {floor(n/2^k) - 2*floor(n/2^(k + 1))}
.func level(t, k) = {bit(code_at(floor(t/slot) - 1), k) + (bit(code_at(floor(t/slot)), k) - bit(code_at(floor(t/slot) - 1), k))*min(1, (t - slot*floor(t/slot))/10n)}

* vfull lifts every bit to VDD for the power-down operating point, where time is 0 and the code 0.
vfull full 0 0
bstim0 stim0 full v = {vdd}*level(time, 0)
bstim1 stim1 full v = {vdd}*level(time, 1)
bstim2 stim2 full v = {vdd}*level(time, 2)
bstim3 stim3 full v = {vdd}*level(time, 3)
bstim4 stim4 full v = {vdd}*level(time, 4)
bstim5 stim5 full v = {vdd}*level(time, 5)
bstim6 stim6 full v = {vdd}*level(time, 6)
bstim7 stim7 full v = {vdd}*level(time, 7)

* slot boundaries
* The code sources set no breakpoints, so this source sets one at every slot boundary. Each reading
* is then a time point of its own, the last of its code before the next code's edge.
vslot slot_mark 0 pwl(0 0 {slot} 1) r=0
rslot slot_mark 0 1k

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
.option noopiter

* Under signoff's HSPICE compatibility mode every operating point starts cold and takes about 900
* Newton iterations, so only code 0 and the power-down are operating points. The transient only
* carries the solution from each code to the next, and only the settled end of each code is read.
* Backward Euler (maxord 1) with the truncation error left unchecked (trtol 1000) takes steps of up
* to 2 us, which damp a code's step in five time points, where the default tolerances follow the
* servo's ringing in 25 or more. No reading depends on the path to it, and each must have moved by
* less than 20 nA over its last microsecond.
.option maxord=1 trtol=1000

.control
set num_threads=1
save vposst#branch xdac.gate stim_code

* Create every variable before the first analysis, so that it outlives the analyses' plots.
let supply = @vsupply[dc]
let code = 0
let index = 0
let last = 0
let applied = 0
let following = 0
let current = 0
let settling = 0
let worst_settling = 0
let settling_na = 0
let posst_code0_na = 0
let posst_code1_na = 0

* all codes
* Each reading is the point on the 1 us grid at the end of its code's last slot, and the point
* 1 us earlier shows that the servo has settled.
tran 1u 1525u 0 2u
linearize vposst#branch stim_code
let currents = vposst#branch
let codes = stim_code
let last = length(codes) - 1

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
    let current = currents[index]
    let settling = abs(current - currents[index - 1])
    if settling gt worst_settling
      let worst_settling = settling
    end
    echo "stim_point $&code $&current"
    if code eq 0
      let posst_code0_na = current*1e9
    end
    if code eq 1
      let posst_code1_na = current*1e9
    end
    let code = code + 1
  end
  let index = index + 1
end
if code ne 256
  echo "error: the transient read $&code of the 256 codes"
  quit 1
end
let settling_na = worst_settling*1e9
if worst_settling gt 20e-9
  echo "error: the excitation moved $&settling_na nA in the last microsecond of a code, over 0.01 LSB"
  quit 1
end
print posst_code0_na posst_code1_na settling_na

* power-down at code 255, with the reference source off as the chip turns it off
alter vfull dc = $&supply
alter venable dc = 0
alter ireference dc = 0
op
let powerdown_gate_v = v(xdac.gate)
let powerdown_posst_na = i(vposst)*1e9
print powerdown_gate_v powerdown_posst_na
.endc

.end
