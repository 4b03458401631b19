.subckt opamp inp inn out ibias en vdd vss wp=40 lp=2 ntail=6 nout=10 wc=32 lz=18 wb=60 lb=3 lload=3

* bias diode, 5 uA from the bias block
* pfet_01v8_lvt leaves the bias block's cascode 0.8 V of room at ss, 1.62 V, -40 C
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*wb+0.58} ps={2*wb+0.58}

* tail, ntail times the bias current
* W/L 20 keeps the saturation voltage near 0.1 V, since the tail has 0.18 V at ss, 1.62 V, -40 C
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wb*ntail} l={lb} ad={0.29*wb*ntail} as={0.29*wb*ntail} pd={2*wb*ntail+0.58} ps={2*wb*ntail+0.58}

* input pair
* pfet_01v8_lvt so that VREFD stays inside the input range at ss, 1.62 V, -40 C
xinp first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xinn mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* mirror load
* W/L equal to ntail carries 2.5 uA per unit of W/L, and the length gives first-stage gain
xloadd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w={lload*ntail} l={lload} ad={0.29*lload*ntail} as={0.29*lload*ntail} pd={2*lload*ntail+0.58} ps={2*lload*ntail+0.58}
xloado first mirror vss vss sky130_fd_pr__nfet_01v8 w={lload*ntail} l={lload} ad={0.29*lload*ntail} as={0.29*lload*ntail} pd={2*lload*ntail+0.58} ps={2*lload*ntail+0.58}

* second stage
* the driver has the load's current density, so the first stage sits balanced
xdrive out first vss vss sky130_fd_pr__nfet_01v8 w={2*lload*nout} l={lload} ad={0.58*lload*nout} as={0.58*lload*nout} pd={4*lload*nout+0.58} ps={4*lload*nout+0.58}
xsource out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wb*nout} l={lb} ad={0.29*wb*nout} as={0.29*wb*nout} pd={2*wb*nout+0.58} ps={2*wb*nout+0.58}

* miller compensation with nulling resistor
* wc is the side of a square MIM (2 fF/um2), lz the length of a 1 um res_high_po (about 330 ohm/um)
xcomp zero out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xnull first zero vss sky130_fd_pr__res_high_po w=1 l={lz}

* power-down
* The bias gate goes to VDD and the first-stage output to VSS. Without the clamp the second stage
* keeps the gate voltage it had and pulls against the stimulus mirror's pull-up, 90 uA in power-down.
* The devices are long, since shorter ones here stopped Newton converging at every operating point.
xoff ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp first enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cfirst first vss 5f
cout out vss 10f
.ends opamp
