.subckt cds_amp sig mid vtrim vrefd drive amp ibias en p1 p1b p1e p1eb p2 p2b vdd vss

* sampling capacitors, 100 fF units
* Cs : Cr : Cf = 20 : 5 : 1, each a repeated 6.92 um square unit so that the ratio holds at every corner
* top plates face the summing node, bottom plates the switched side
xcs1 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs3 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs4 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs5 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs6 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs7 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs8 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs9 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs10 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs11 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs12 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs13 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs14 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs15 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs16 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs17 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs18 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs19 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs20 sum left_s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* trim capacitor
xcr1 sum left_r sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr2 sum left_r sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr3 sum left_r sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr4 sum left_r sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr5 sum left_r sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* feedback capacitor
* in phase 1 its far plate sits at VREFD, so it stores the op-amp offset and AMP carries none in phase 2
xcf sum right_f sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* amplifier
* its output drive and the switched side amp are one net in durtrim, kept apart so that a bench can break the loop
* 82 dB at tt and 79.6 dB at ff, 1.98 V, 125 C, with the phase-2 loop crossing near 620 kHz so that AMP settles to 1e-4 in phase 2
* the 1.46 pF Miller capacitor (wc 27) and 8.6 kohm (lz 26) hold the autozero phase, where all of Cs + Cr hang on the output, at 70 deg or more
xop vrefd sum drive ibias en vdd vss cds_opamp wp=40 lp=2 ntail=6 nout=10 wc=27 lz=26 wb=60 lb=3 lload=3 ldrive=1.5 wbias=2

* autozero switch
* opened by the early phase, before the plate switches, so the bridge and trim charge reach the summing node only through Cs and Cr
* W = 2 um halves its resistance into the 2.7 pF summing node (about 2.0 kohm at ss, 1.62 V, both at -40 C and at 125 C), worth 5 deg in phase 1
xzn amp p1e sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzp amp p1eb sum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* autozero dummies
* Each is half its switch, shorted on the summing node and driven by the opposite phase, so it takes back the
* half channel that the switch leaves there. Without dummies a 1 um switch moved AMP by 6.6 mV per volt of VDD.
xzdn sum p1eb sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzdp sum p1e sum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bridge switches
* the bridge sits below 0.25 V, so NMOS alone serve
xss left_s p1 sig vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsm left_s p2 mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim switches
xrtn left_r p1 vtrim vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtp left_r p1b vtrim vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrn left_r p2 vrefd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrp left_r p2b vrefd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback switches
xfrn right_f p1 vrefd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrp right_f p1b vrefd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfan right_f p2 amp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfap right_f p2b amp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
csum sum vss 20f
cleft left_s vss 30f
camp amp vss 30f

* phase lines, each about 200 um from the clock generator along the switches at 0.1 fF/um
cp1 p1 vss 20f
cp1b p1b vss 20f
cp1e p1e vss 20f
cp1eb p1eb vss 20f
cp2 p2 vss 20f
cp2b p2b vss 20f
.ends cds_amp
