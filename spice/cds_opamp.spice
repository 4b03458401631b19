.subckt cds_opamp inp inn out ibias en vdd vss wp=40 lp=2 ntail=6 nout=10 wc=27 lz=26 wb=60 lb=3 lload=3 ldrive=1.5 wbias=2

* bias diode, 5 uA from the bias block
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*wb+0.58} ps={2*wb+0.58}

* tail, ntail times the bias current
* W/L 20 keeps the saturation voltage near 0.1 V, since the tail has 0.18 V at ss, 1.62 V, -40 C
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wb*ntail} l={lb} ad={0.29*wb*ntail} as={0.29*wb*ntail} pd={2*wb*ntail+0.58} ps={2*wb*ntail+0.58}

* input pair
* pfet_01v8_lvt so that VREFD stays inside the input range at ss, 1.62 V, -40 C
xinp first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xinn mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* cascoded mirror load
* The cascodes lift the first stage's gain by about 4.5 dB, which pays for the short second-stage driver.
* The loads' gates hang on the diode side's cascode drain, and the cascode bias leaves the loads 0.17 V
* or more of VDS at every corner. The 6/1 cascodes carry 15 uA with 0.14 V of saturation voltage.
xcascd mirror cascode mirror_low vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcasco first cascode first_low vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadd mirror_low mirror vss vss sky130_fd_pr__nfet_01v8 w={lload*ntail} l={lload} ad={0.29*lload*ntail} as={0.29*lload*ntail} pd={2*lload*ntail+0.58} ps={2*lload*ntail+0.58}
xloado first_low mirror vss vss sky130_fd_pr__nfet_01v8 w={lload*ntail} l={lload} ad={0.29*lload*ntail} as={0.29*lload*ntail} pd={2*lload*ntail+0.58} ps={2*lload*ntail+0.58}

* cascode bias
* a long narrow diode at the bias current sets the cascode gates near 0.97 V, so the loads' drains sit near 0.2 V
xcsource cascode ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*wb+0.58} ps={2*wb+0.58}
xcdiode cascode cascode vss vss sky130_fd_pr__nfet_01v8 w={wbias} l=8 ad={0.29*wbias} as={0.29*wbias} pd={2*wbias+0.58} ps={2*wbias+0.58}

* second stage
* The driver is shorter than the loads, since a 3 um driver's gate on the first stage limited the
* autozero phase's margin. Its W/L of 20 keeps the first stage's output near the mirror's VGS.
xdrive out first vss vss sky130_fd_pr__nfet_01v8 w={2*ldrive*nout} l={ldrive} ad={0.58*ldrive*nout} as={0.58*ldrive*nout} pd={4*ldrive*nout+0.58} ps={4*ldrive*nout+0.58}
xsource out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wb*nout} l={lb} ad={0.29*wb*nout} as={0.29*wb*nout} pd={2*wb*nout+0.58} ps={2*wb*nout+0.58}

* miller compensation with nulling resistor
* wc is the side of a square MIM (2 fF/um2), lz the length of a 1 um res_high_po (about 330 ohm/um)
xcomp zero out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xnull first zero vss sky130_fd_pr__res_high_po w=1 l={lz}

* power-down
* the bias gate goes to VDD, which also turns off the cascode bias, and the first-stage output to VSS
xoff ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp first enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cfirst first vss 5f
cout out vss 10f
.ends cds_opamp
