Model blocks: the whole macro in power-down, EN low

.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.include "@ROOT@/build/logic/durtrim_logic.spice"
.include "@ROOT@/spice/stim_dac.spice"
.include "@ROOT@/spice/trim_dac.spice"
.include "@ROOT@/spice/cds_amp.spice"
.include "@ROOT@/spice/biquad.spice"
.include "@ROOT@/spice/durtrim.spice"
.include "@ROOT@/benches/sensor.sp"

* supplies, reference and a reference current source that is off, with 20 Mohm across it
vsupply vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vrefd 20
venable en 0 0
vclock clk 0 0
ireference vdd iref 0
rsource iref 0 20meg

* codes, STIM = 255 and TRIM = 128
vhigh high 0 {vdd}
vlow low 0 0

vtemperature temperature 0 0
xsensor posst sig negst temperature sensor_bridge

xdut vdd 0 en clk high high high high high high high high high low low low low low low low
+ iref vrefd posst sig negst out ready durtrim
cload out 0 1p

.control
set num_threads=1
op
let powerdown_current = abs(i(vsupply)) + abs(i(vreference)) + abs(v(iref))/20meg
print powerdown_current
.endc
.end
