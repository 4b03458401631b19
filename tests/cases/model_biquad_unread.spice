.subckt other in out
xca1 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends other

.subckt biquad in out
* first integrator, 10 units
xca1 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=2 l=5
* second integrator, 3 units
xcb1 sum2 out sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcb2 sum2 out sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xcin sum1_in in_left sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcfb sum1_fb fb_left sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xcpass sum2_pass pass_left sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xcdamp sum2_damp damp_left sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs1 in in_left f2 f2b vdd vss biquad_switch
.ends biquad
