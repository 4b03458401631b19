* external half of the quarter bridge
* The sensor is 350 ohm at 0 C with alpha = 3.85e-3 /K, and its temperature in C is the voltage
* of the temperature node, so that a bench sets it apart from the die temperature.
* The external leg is a matched 350 ohm resistor whose coefficient leg_tc is taken as 0 /K, so a
* balanced bridge stays balanced while the die is swept. Each 1e-6 /K would move the balanced bridge
* by about 7 uV at STIM = 255 over -40 to 125 C.
.subckt sensor_bridge posst sig negst temperature nominal=350 alpha=3.85e-3 leg_tc=0

* external leg, specified at 0 C
rleg posst sig external_leg r={nominal}
.model external_leg r (tc1={leg_tc} tnom=0)

* sensor
bsensor sig negst i=v(sig, negst)/({nominal}*(1 + {alpha}*v(temperature)))
.ends sensor_bridge
