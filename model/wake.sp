Model blocks: the excitation settling after its enable rises, STIM = 255

.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.include "@ROOT@/build/logic/durtrim_logic.spice"
.include "@ROOT@/spice/stim_dac.spice"
.include "@ROOT@/benches/sensor.sp"

* supplies, with the enable rising at 2 us as bias_en does
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 0.6
rreference reference vrefd 20
ireference vdd iref pwl(0 0 2u 0 2.005u 5u)
rsource iref 0 20meg
venable en 0 pwl(0 0 2u 0 2.005u {vdd})
vhigh high 0 {vdd}
vlow low 0 0

xdecoders high high high low low low
+ stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6
+ trim_therm0 trim_therm1 trim_therm2 trim_therm3 trim_therm4 trim_therm5 trim_therm6
+ vdd vss durtrim_decoders

xbias iref en ib_stim vdd vdd vdd vdd ib_casc vdd vss bias
xstim stim_therm0 stim_therm1 stim_therm2 stim_therm3 stim_therm4 stim_therm5 stim_therm6 high high high high high
+ en ib_stim ib_casc vrefd posst vdd vss stim_dac
vposst posst top 0
xbridge top mid vss bridge
vtemperature temperature 0 0
xsensor top sig vss temperature sensor_bridge

.control
set num_threads=1
tran 10n 60u

* time from the enable to within 1 percent of the current at 60 us
meas tran final find i(vposst) at=60u
let error = abs(i(vposst) - final)/abs(final)
meas tran settled when error=0.01 fall=last
let stim_settle_ns = 1e9*(settled - 2u)
print stim_settle_ns
.endc
.end
