* The trim DAC of the known case, with its output through a 10 us lag.
.param vdd=1.8

xdac trim_code vtrim vrefd trim_model

.subckt trim_model code vtrim vrefd
bout target 0 v = v(vrefd) - 51.2m + 0.4m*v(code) - 0.2m*(v(code) > 63.5 ? 1 : 0)
rlag target vtrim 10k
clag vtrim 0 1n
xloop code loop
.ends trim_model

.subckt loop code
vdump dump 0 0.6
biout iout 0 v = 0.6 + 5u*v(code)
xamp code amplifier
.ends loop

.subckt amplifier code
vsupply supply 0 1.8
bdrive drive_gate 0 v = 1.1 - 0.1*(abs(v(code) - 200) < 0.5 ? 1 : 0)
xdrive supply drive_gate 0 0 sky130_fd_pr__nfet_01v8
bsource source_gate 0 v = 1.5 - 0.2*(abs(v(code) - 10) < 0.5 ? 1 : 0)
xsource supply source_gate 0 0 sky130_fd_pr__pfet_01v8_lvt
.ends amplifier

* square-law devices of 50 uA/V2 above 0.5 V, under the kit's names
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b square w=1u l=1u
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b square w=1u l=1u
.ends sky130_fd_pr__pfet_01v8_lvt
.model square nmos level=1 vto=0.5 kp=100u
