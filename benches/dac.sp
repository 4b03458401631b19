Stimulus DAC at the bridge, operating point at each of the 256 STIM codes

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

* code inputs, set by the loop below
vstim0 stim0 0 0
vstim1 stim1 0 0
vstim2 stim2 0 0
vstim3 stim3 0 0
vstim4 stim4 0 0
vstim5 stim5 0 0
vstim6 stim6 0 0
vstim7 stim7 0 0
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

* Plain Newton never converges in the servo loop, even from a nodeset near the answer, so every
* op skips it and starts with gmin stepping. Keep gmin stepping, since source stepping failed at
* 39 codes of ss_cold sample 8, and ngspice's transient op then stopped 10 us in with the servo still off.
.option noopiter

.control
set num_threads=1
save vposst#branch xdac.gate

let supply = @vsupply[dc]
let posst_code0_na = 0
let posst_code1_na = 0
let code = 0
while code < 256
  let rest = code
  let bit = 0
  while bit < 8
    let level = supply*(rest - 2*floor(rest/2))
    alter vstim$&bit dc = $&level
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
print posst_code0_na posst_code1_na

* power-down, with the reference source off as the chip turns it off
alter venable dc = 0
alter ireference dc = 0
op
let powerdown_gate_v = v(xdac.gate)
let powerdown_posst_na = i(vposst)*1e9
print powerdown_gate_v powerdown_posst_na
.endc

.end
