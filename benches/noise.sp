Amplifier op-amp noise in its phase-2 loop, for the estimate of the output noise

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cds_opamp.spice
.param vdd=1.8
.temp 27

* supplies, reference and the bias block's 5 uA out of the bias diode
vsupply vdd 0 {vdd}
vreference vrefd 0 0.6
vinput input vrefd dc 0 ac 1
ibias ibias 0 5u
venable en 0 {vdd}

* phase-2 loop
* Cs and Cr hang from the summing node to the bridge and VREFD, both quiet here, and Cf closes the loop.
* 10 Gohm across Cf sets the operating point and leaves the loop capacitive above 200 Hz.
xcs1 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs3 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs4 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs5 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs6 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs7 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs8 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs9 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs10 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs11 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs12 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs13 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs14 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs15 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs16 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs17 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs18 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs19 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs20 sum input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr1 sum vrefd sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr2 sum vrefd sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr3 sum vrefd sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr4 sum vrefd sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr5 sum vrefd sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf sum out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
rdc sum out 10g
csum sum 0 20f
xop vrefd sum out ibias en vdd 0 cds_opamp wp=40 lp=2 ntail=6 nout=10 wc=27 lz=26 wb=60 lb=3 lload=3 ldrive=1.5 wbias=2

* AMP's load, its wire and the filter's input capacitor
cload out 0 180f

.control
set num_threads=1
noise v(out) vinput dec 20 1k 100meg
setplot noise2
print onoise_total
.endc
.end
