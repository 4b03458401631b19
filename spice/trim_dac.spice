.subckt trim_dac t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 en ibias vrefd vtrim vdd vss
xloop t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 en ibias vrefd vtrim vtrim vdd vss trim_loop
.ends trim_dac

* The loop keeps the op-amp output (drive) and the top of Rf (vtrim) apart as two ports,
* so that the stability bench can break the loop between them.
.subckt trim_loop t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 en ibias vrefd drive vtrim vdd vss

* ladder
xcore t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 en iout dump vdd vss dac_core

* output amplifier
* Its output stage sources the whole IOUT current through Rf, up to 35 uA at ff, 1.98 V, 125 C,
* so it is biased at 50 uA (nout 10). A 5 uA tail (ntail 1) keeps the op-amp at 60 uA with its bias diode.
* The loop is a follower loaded by 0.5 pF, and the stock 2 pF (wc 32) and 6 kohm (lz 18) give it 80 degrees or more.
xamp dump iout drive ibias en vdd vss opamp ntail=1 nout=10 wc=32 lz=18

* feedback resistor Rf, VTRIM to IOUT
* eleven ladder pieces in parallel, 1.70 kohm, so that the trim term tracks the ladder over temperature
xfeedback_1 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xfeedback_2 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xfeedback_3 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xfeedback_4 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xfeedback_5 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xfeedback_6 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xfeedback_7 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xfeedback_8 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xfeedback_9 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xfeedback_10 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xfeedback_11 vtrim iout vss sky130_fd_pr__res_high_po w=1.41 l=80.08

* dump resistor Rd, VREFD to DUMP, equal to Rf
xdump_1 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xdump_2 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xdump_3 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xdump_4 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xdump_5 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xdump_6 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xdump_7 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xdump_8 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xdump_9 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xdump_10 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xdump_11 vrefd dump vss sky130_fd_pr__res_high_po w=1.41 l=80.08

* wire load
ciout iout vss 50f
cdump dump vss 50f
cvtrim vtrim vss 50f
.ends trim_loop
