Model blocks: both DACs and the bridge, operating points at the codes that set the model's parameters

.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.include "@ROOT@/build/logic/durtrim_logic.spice"
.include "@ROOT@/spice/stim_dac.spice"
.include "@ROOT@/spice/trim_dac.spice"
.include "@ROOT@/benches/sensor.sp"

* supplies
* each DAC has a supply of its own, so that its current is read apart from the bias block's
vsupply vdd 0 {vdd}
vground vss 0 0
vstimsupply stim_vdd 0 {vdd}
vtrimsupply trim_vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vrefd 20
ireference vdd iref 5u
rsource vdd iref 20meg
venable en 0 {vdd}

* codes, STIM = 255 and TRIM = 128
vstim0 stim0 0 {vdd}
vstim1 stim1 0 {vdd}
vstim2 stim2 0 {vdd}
vstim3 stim3 0 {vdd}
vstim4 stim4 0 {vdd}
vstim5 stim5 0 {vdd}
vstim6 stim6 0 {vdd}
vstim7 stim7 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 {vdd}

xdecoders stim5 stim6 stim7 trim5 trim6 trim7
+ stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6
+ vdd vss durtrim_decoders

xbias iref en ib_stim ib_trim vdd vdd vdd ib_casc vdd vss bias

* excitation into the bridge
xstim stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6 stim0 stim1 stim2 stim3 stim4
+ en ib_stim ib_casc vrefd posst stim_vdd vss stim_dac
vposst posst top 0
xbridge top mid vss bridge
vtemperature temperature 0 0
xsensor top sig vss temperature sensor_bridge

* trim reference with its wire and amplifier load
xtrim trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6 trim0 trim1 trim2 trim3 trim4
+ en ib_trim vrefd vtrim trim_vdd vss trim_dac
cload vtrim vss 0.5p

.option noopiter

.control
set num_threads=1
let supply = @vsupply[dc]

* Figures are made before the first analysis, so that they outlive each operating point's plot.
let stim_fullscale = 0
let stim_supply_fullscale = 0
let trim_supply = 0
let reference_current = 0
let trim_centre = 0
let bridge_top = 0
let bridge_mid = 0
let stim_zero = 0
let trim_low = 0
let trim_high = 0

* full scale and the centre of the trim
op
let stim_fullscale = i(vposst)
let stim_supply_fullscale = -i(vstimsupply)
let trim_supply = -i(vtrimsupply)
let reference_current = abs(i(vreference))
let trim_centre = v(vtrim) - v(vrefd)
let bridge_top = v(top)
let bridge_mid = v(mid)

* zero and the lowest trim code
alter vstim0 dc = 0
alter vstim1 dc = 0
alter vstim2 dc = 0
alter vstim3 dc = 0
alter vstim4 dc = 0
alter vstim5 dc = 0
alter vstim6 dc = 0
alter vstim7 dc = 0
alter vtrim7 dc = 0
op
let stim_zero = i(vposst)
let trim_low = v(vtrim) - v(vrefd)

* highest trim code
alter vtrim0 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim2 dc = $&supply
alter vtrim3 dc = $&supply
alter vtrim4 dc = $&supply
alter vtrim5 dc = $&supply
alter vtrim6 dc = $&supply
alter vtrim7 dc = $&supply
op
let trim_high = v(vtrim) - v(vrefd)

print stim_fullscale stim_zero stim_supply_fullscale trim_supply reference_current
print trim_centre trim_low trim_high bridge_top bridge_mid
.endc
.end
