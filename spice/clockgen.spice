.subckt clockgen_inverter in out vdd vss wn=0.5 wp=1 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clockgen_inverter

.subckt clockgen_nand a b out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna out a stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clockgen_nand

.subckt clockgen_nor a b out vdd vss
xpa stack a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out b stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends clockgen_nor

* one non-overlapping pair with early phases, held in phase 1 while run is low
.subckt clockgen_pair clkb run p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* run delay
* run moves just after the rising CLK edge, so it is delayed about 1 ns to reach the gate after clkb has fallen
xrun1 run run1 vdd vss clockgen_inverter wn=0.42 wp=0.42 l=1
xrun2 run1 rund vdd vss clockgen_inverter wn=0.42 wp=0.42 l=1

* phase requests
xgate clkb rund want1 vdd vss clockgen_nand
xwant want1 want2 vdd vss clockgen_inverter

* cross-coupled latch
* each side waits for the other's PMOS switch line, the last of its four lines to turn off, through a small inverter
* Fed from the NMOS line, the latch started the next phase while the PMOS line still rose, and 20 fF of wire
* on each line left 36 ps between the switches at ss_cold.
xoff1 p1b off1 vdd vss clockgen_inverter
xoff2 p2b off2 vdd vss clockgen_inverter
xlatch1 want2 off2 n1 vdd vss clockgen_nor
xlatch2 want1 off1 n2 vdd vss clockgen_nor

* early phases
* The long first stage holds the early phase back after the latch. At L = 1.5 um the smallest gap in bench
* phases is 260 ps at ff_hot, 297 ps at tt and 397 ps at ss_cold, where L = 1 um left 154 ps at ff_hot.
xe1a n1 e1a vdd vss clockgen_inverter wn=0.42 wp=0.42 l=1.5
xe1b e1a p1e vdd vss clockgen_inverter wn=1 wp=2
xe1c p1e p1eb vdd vss clockgen_inverter wn=1 wp=2
xe2a n2 e2a vdd vss clockgen_inverter wn=0.42 wp=0.42 l=1.5
xe2b e2a p2e vdd vss clockgen_inverter wn=1 wp=2
xe2c p2e p2eb vdd vss clockgen_inverter wn=1 wp=2

* late phases, two stages behind the early ones on both edges
* The long first stage puts the early phase ahead of the late one at mid-rail, by 0.6 to 1.3 ns as a phase ends
* and 0.28 to 0.45 ns as it starts, read by a copy of bench phases with mid-rail measures at tt, ss_cold and ff_hot.
xl1a p1e l1a vdd vss clockgen_inverter wn=0.42 wp=0.42 l=1
xl1b l1a p1 vdd vss clockgen_inverter wn=1 wp=2
xl1c p1 p1b vdd vss clockgen_inverter wn=1 wp=2
xl2a p2e l2a vdd vss clockgen_inverter wn=0.42 wp=0.42 l=1
xl2b l2a p2 vdd vss clockgen_inverter wn=1 wp=2
xl2c p2 p2b vdd vss clockgen_inverter wn=1 wp=2
.ends clockgen_pair

.subckt clockgen clk amp_run filt_run a1 a1b a1e a1eb a2 a2b a2e a2eb f1 f1b f1e f1eb f2 f2b f2e f2eb reset resetb vdd vss

* clock input
xin1 clk clkb vdd vss clockgen_inverter wn=1 wp=2

* amplifier phases
xamp clkb amp_run a1 a1b a1e a1eb a2 a2b a2e a2eb vdd vss clockgen_pair

* filter phases
xfilt clkb filt_run f1 f1b f1e f1eb f2 f2b f2e f2eb vdd vss clockgen_pair

* filter reset
xr1 filt_run held vdd vss clockgen_inverter
xr2 held resetb vdd vss clockgen_inverter wn=1 wp=2
xr3 resetb reset vdd vss clockgen_inverter wn=1 wp=2

* wire load
cclkb clkb vss 10f
.ends clockgen
