* A behavioural channel with the nodes and sources of the transistor circuit.
* It lets the trim bench run until that circuit takes its place.

.param offset=1m mismatch=-10m drift=2m supply_shift=100u
.param trim_low=-50m trim_high=54m

* supply, reference and clock
* The reference and the clock take their level from the node vdd, so that they follow vsupply.
* The clock falls 0.1 us after the operating point, as in the transistor circuit.
vsupply vdd 0 {vdd}
ereference vrefd 0 vdd 0 0.5
vphase phase 0 pulse(1 0 0.1u 10n 10n 2.49u 5u)
bclock clk 0 v = v(vdd)*v(phase)

* sensor temperature
vtemperature temperature 0 0

* code bits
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

* stimulus dac, 2 uA a step
bstimulus vdd top i = 2u*(u(v(stim0)-v(vdd)/2) + 2*u(v(stim1)-v(vdd)/2)
+ + 4*u(v(stim2)-v(vdd)/2) + 8*u(v(stim3)-v(vdd)/2) + 16*u(v(stim4)-v(vdd)/2)
+ + 32*u(v(stim5)-v(vdd)/2) + 64*u(v(stim6)-v(vdd)/2) + 128*u(v(stim7)-v(vdd)/2))

* quarter bridge
rupper_sensor top sig 350
bsensor sig 0 i = v(sig)/(350*(1+3.85e-3*v(temperature)))
rupper_reference top mid 350
rreference mid 0 {350*(1+mismatch)}

* trim dac
btrim vtrim 0 v = v(vrefd) + trim_low + (trim_high-trim_low)/255*(u(v(trim0)-v(vdd)/2)
+ + 2*u(v(trim1)-v(vdd)/2) + 4*u(v(trim2)-v(vdd)/2) + 8*u(v(trim3)-v(vdd)/2)
+ + 16*u(v(trim4)-v(vdd)/2) + 32*u(v(trim5)-v(vdd)/2) + 64*u(v(trim6)-v(vdd)/2)
+ + 128*u(v(trim7)-v(vdd)/2))

* amplifier, reset while the clock is high
bamplifier amplified 0 v = v(vrefd) + u(v(vdd)/2-v(clk))*(20*(v(sig)-v(mid)
+ + offset*(1+drift*(temper-27)) + supply_shift*(v(vdd)-1.8)) + 5*(v(vtrim)-v(vrefd)))
ramplifier amplified amp 1k
camplifier amp 0 50p
