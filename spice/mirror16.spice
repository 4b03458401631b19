.subckt mirror16 in out gate ibcasc en vdd vss

* cascode gate
* a 1/2 diode at 5 uA sits 0.35 V or more above a unit cascode at 32 uA, the main devices' drain room at full scale,
* and keeps the gate above 0.44 V, where the bias sink is still saturated at ss, 1.62 V, -40 C
xcbias ibcasc ibcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input unit
* 100/2 is 200 um2 for matching, and W/L 50 holds VSG to 1.27 V at 32 uA at ss, 1.62 V, -40 C
xmain0 src0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
* the cascodes are pfet_01v8_lvt, since a pfet_01v8 cascode needs 1.25 V of VSG at ss, 1.62 V, -40 C and leaves the main device in triode
* L = 1 holds the output's DIBL so that POSST moving 0.2 V changes the ratio by 0.01 %
xcasc0 in ibcasc src0 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 1
xmain1 src1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc1 out ibcasc src1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 2
xmain2 src2 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc2 out ibcasc src2 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 3
xmain3 src3 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc3 out ibcasc src3 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 4
xmain4 src4 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc4 out ibcasc src4 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 5
xmain5 src5 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc5 out ibcasc src5 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 6
xmain6 src6 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc6 out ibcasc src6 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 7
xmain7 src7 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc7 out ibcasc src7 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 8
xmain8 src8 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc8 out ibcasc src8 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 9
xmain9 src9 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc9 out ibcasc src9 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 10
xmain10 src10 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc10 out ibcasc src10 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 11
xmain11 src11 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc11 out ibcasc src11 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 12
xmain12 src12 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc12 out ibcasc src12 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 13
xmain13 src13 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc13 out ibcasc src13 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 14
xmain14 src14 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc14 out ibcasc src14 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 15
xmain15 src15 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc15 out ibcasc src15 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output unit 16
xmain16 src16 gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xcasc16 out ibcasc src16 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* power-down
* the gate goes to VDD while en is low, so that no output unit conducts
xpullup gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
cgate gate vss 150f
cout out vss 150f
cibcasc ibcasc vss 100f
.ends mirror16
