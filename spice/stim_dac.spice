.subckt stim_dac t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 en ibias ibcasc vrefd posst vdd vss
xservo t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 en ibias ibcasc vrefd posst gate gate vdd vss stim_servo
.ends stim_dac

* The servo keeps the op-amp output (drive) and the mirror gate apart as two ports,
* so that the stability bench can break the loop between them.
.subckt stim_servo t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 en ibias ibcasc vrefd posst drive gate vdd vss

* ladder, dumping into VREFD
xcore t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 en iout vrefd vdd vss dac_core

* servo amplifier
* IOUT goes to the non-inverting input, since the mirror inverts
* The loop gain carries gm*Z_IOUT, which peaks near 10 at codes 32 to 96 where the IOUT pole is near 2 MHz.
* A 1.25 uA tail (ntail 0.25) keeps gm1 low, the 17.5 uA output stage (nout 3.5) drives the 30 pF gate,
* and the 12.8 pF Miller capacitor (wc 80) with 10 kohm (lz 30) puts the zero on the output pole.
* With the 5 uA bias diode the op-amp draws 23.75 uA.
xamp iout vrefd drive ibias en vdd vss opamp ntail=0.25 nout=3.5 wc=80 lz=30

* mirror
xmirror iout posst gate ibcasc en vdd vss mirror16

* wire load
ciout iout vss 50f
.ends stim_servo
