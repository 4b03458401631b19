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

* supplies and codes ramp up together with EN low, the reference current source off, with 20 Mohm across it
* The current comes from a transient, since at tt the operating point of the macro in power-down
* fails every stepping method and falls back to a transient, which the model bench refuses.
vsupply vdd 0 pwl(0 0 1u {vdd})
vreference reference 0 pwl(0 0 1u 0.6)
rreference reference vrefd 20
venable en 0 0
vclock clk 0 0
ireference vdd iref 0
rsource iref 0 20meg

* codes, STIM = 255 and TRIM = 128
vhigh high 0 pwl(0 0 1u {vdd})
vlow low 0 0

vtemperature temperature 0 0
xsensor posst sig negst temperature sensor_bridge

xdut vdd 0 en clk high high high high high high high high high low low low low low low low
+ iref vrefd posst sig negst out ready durtrim
cload out 0 1p

.control
set num_threads=1
tran 100n 40u uic

* average over the last 10 us
meas tran supply avg i(vsupply) from=30u to=40u
meas tran reference avg i(vreference) from=30u to=40u
meas tran iref_voltage avg v(iref) from=30u to=40u
let powerdown_current = abs(supply) + abs(reference) + abs(iref_voltage)/20meg
print powerdown_current
.endc
.end
