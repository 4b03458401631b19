.subckt biquad_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends biquad_switch

.subckt biquad in out vrefd drive1 stage1 drive2 ibias1 ibias2 en f1 f1b f1e f1eb f2 f2b f2e f2eb reset resetb vdd vss

* first integrator capacitor, 23 units
* every capacitor is the amplifier's 100 fF unit, so the ratios 1 : 23 : 1 : 11 : 1 hold at every corner
* the ratios place the poles at 1958 Hz and Q 0.707, 3.2 dB down at 2 kHz
xca1 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca2 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca3 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca4 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca5 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca6 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca7 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca8 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca9 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca10 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca11 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca12 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca13 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca14 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca15 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca16 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca17 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca18 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca19 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca20 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca21 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca22 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca23 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* second integrator capacitor, 11 units
xcb1 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb2 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb3 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb4 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb5 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb6 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb7 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb8 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb9 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb10 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb11 sum2 out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* switched capacitors, one unit each
xcin sum1_in in_left sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb sum1_fb fb_left sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcpass sum2_pass pass_left sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdamp sum2_damp damp_left sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* amplifiers
* each output drive and its switched side are one net in durtrim, kept apart so that a bench can break the loop
* ntail 2 and nout 4 keep each at 30 uA, with GBW enough to settle a phase to 1e-4
* the first op-amp's 1.2 pF Miller capacitor (wc 24) holds 68.9 deg at ff, 1.98 V, 125 C, where 0.8 pF left 60 deg
* the second op-amp also drives OUT's 100 fF and the 1 pF next stage, where 1.2 pF left 56 deg at ff, 1.98 V, 125 C
* its 1.6 pF (wc 28) holds 65 deg there at 30 uA, where nout 6 gave 64 deg for 10 uA more
xop1 vrefd sum1 drive1 ibias1 en vdd vss opamp wp=40 lp=2 ntail=2 nout=4 wc=24 lz=15 wb=60 lb=3 lload=3
xop2 vrefd sum2 drive2 ibias2 en vdd vss opamp wp=40 lp=2 ntail=2 nout=4 wc=28 lz=15 wb=60 lb=3 lload=3

* input branch, AMP sampled in phase 2 and added in phase 1
* the summing-node side opens on the early phase, so AMP is held by bottom-plate sampling at the end of phase 2
xs1 in in_left f2 f2b vdd vss biquad_switch
xs2 in_left vrefd f1 f1b vdd vss biquad_switch
xs3 sum1_in vrefd f2e f2eb vdd vss biquad_switch
xs4 sum1_in sum1 f1e f1eb vdd vss biquad_switch

* feedback branch, OUT subtracted in phase 1
xs5 out fb_left f1 f1b vdd vss biquad_switch
xs6 fb_left vrefd f2 f2b vdd vss biquad_switch
xs7 sum1_fb sum1 f1e f1eb vdd vss biquad_switch
xs8 sum1_fb vrefd f2e f2eb vdd vss biquad_switch

* coupling branch, first integrator sampled in phase 1 and added in phase 2
xs9 stage1 pass_left f1 f1b vdd vss biquad_switch
xs10 pass_left vrefd f2 f2b vdd vss biquad_switch
xs11 sum2_pass vrefd f1e f1eb vdd vss biquad_switch
xs12 sum2_pass sum2 f2e f2eb vdd vss biquad_switch

* damping branch, OUT subtracted in phase 2
xs13 out damp_left f2 f2b vdd vss biquad_switch
xs14 damp_left vrefd f1 f1b vdd vss biquad_switch
xs15 sum2_damp sum2 f2e f2eb vdd vss biquad_switch
xs16 sum2_damp vrefd f1e f1eb vdd vss biquad_switch

* reset
* the integrators stay shorted until the amplifier has given its first valid phase 2
xr1 sum1 stage1 reset resetb vdd vss biquad_switch
xr2 sum2 out reset resetb vdd vss biquad_switch

* wire load
csum1 sum1 vss 20f
csum2 sum2 vss 20f
cstage1 stage1 vss 30f
cout out vss 30f

* phase and reset lines, each about 200 um from the clock generator along the switches at 0.1 fF/um
cf1 f1 vss 20f
cf1b f1b vss 20f
cf1e f1e vss 20f
cf1eb f1eb vss 20f
cf2 f2 vss 20f
cf2b f2b vss 20f
cf2e f2e vss 20f
cf2eb f2eb vss 20f
creset reset vss 20f
cresetb resetb vss 20f

.ends biquad
