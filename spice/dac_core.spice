.subckt dac_core t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 en iout dump vdd vss

* reference switch
* REF carries the whole 32 uA at every code, so the 25 ohm of 40/0.15 is only a fixed gain error of 0.07 %
xref ref en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* thermometer leg 0
* a unit R is four pieces in series, one in each quarter of the array about its centre (a quad)
* a piece is a quarter unit, 18.75 kohm, 1.41 um wide and 80.08 um long from 325 ohm/sq and the 221 ohm head
* every piece is its own instance, so that each draws its own mismatch
xleg0_upper_a ref leg0_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad A1
xleg0_upper_b leg0_upper_1 leg0_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg0_upper_c leg0_upper_2 leg0_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg0_upper_d leg0_upper_3 leg0_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg0_lower_a leg0_mid leg0_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad A2
xleg0_lower_b leg0_lower_1 leg0_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg0_lower_c leg0_lower_2 leg0_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg0_lower_d leg0_lower_3 leg0 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
* minimum inverters, since the switch gates are only held at DC
xinvert_t0_p t0_dump t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_t0_n t0_dump t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_t0_p t0_out t0_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_t0_n t0_out t0_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 12/0.15 keeps Ron near 290 ohm, under 0.2 % of 2R
xout_t0 iout t0_out leg0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_t0 dump t0_dump leg0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* thermometer leg 1
xleg1_upper_a ref leg1_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad A3
xleg1_upper_b leg1_upper_1 leg1_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg1_upper_c leg1_upper_2 leg1_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg1_upper_d leg1_upper_3 leg1_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg1_lower_a leg1_mid leg1_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad A4
xleg1_lower_b leg1_lower_1 leg1_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg1_lower_c leg1_lower_2 leg1_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg1_lower_d leg1_lower_3 leg1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_t1_p t1_dump t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_t1_n t1_dump t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_t1_p t1_out t1_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_t1_n t1_out t1_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_t1 iout t1_out leg1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_t1 dump t1_dump leg1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* thermometer leg 2
xleg2_upper_a ref leg2_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad A5
xleg2_upper_b leg2_upper_1 leg2_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg2_upper_c leg2_upper_2 leg2_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg2_upper_d leg2_upper_3 leg2_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg2_lower_a leg2_mid leg2_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad A6
xleg2_lower_b leg2_lower_1 leg2_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg2_lower_c leg2_lower_2 leg2_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg2_lower_d leg2_lower_3 leg2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_t2_p t2_dump t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_t2_n t2_dump t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_t2_p t2_out t2_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_t2_n t2_out t2_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_t2 iout t2_out leg2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_t2 dump t2_dump leg2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* thermometer leg 3
xleg3_upper_a ref leg3_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad A7
xleg3_upper_b leg3_upper_1 leg3_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg3_upper_c leg3_upper_2 leg3_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg3_upper_d leg3_upper_3 leg3_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg3_lower_a leg3_mid leg3_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad A8
xleg3_lower_b leg3_lower_1 leg3_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg3_lower_c leg3_lower_2 leg3_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg3_lower_d leg3_lower_3 leg3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_t3_p t3_dump t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_t3_n t3_dump t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_t3_p t3_out t3_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_t3_n t3_out t3_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_t3 iout t3_out leg3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_t3 dump t3_dump leg3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* thermometer leg 4
xleg4_upper_a ref leg4_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad B1
xleg4_upper_b leg4_upper_1 leg4_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg4_upper_c leg4_upper_2 leg4_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg4_upper_d leg4_upper_3 leg4_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg4_lower_a leg4_mid leg4_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad B2
xleg4_lower_b leg4_lower_1 leg4_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg4_lower_c leg4_lower_2 leg4_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg4_lower_d leg4_lower_3 leg4 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_t4_p t4_dump t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_t4_n t4_dump t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_t4_p t4_out t4_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_t4_n t4_out t4_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_t4 iout t4_out leg4 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_t4 dump t4_dump leg4 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* thermometer leg 5
xleg5_upper_a ref leg5_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad B3
xleg5_upper_b leg5_upper_1 leg5_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg5_upper_c leg5_upper_2 leg5_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg5_upper_d leg5_upper_3 leg5_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg5_lower_a leg5_mid leg5_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad B4
xleg5_lower_b leg5_lower_1 leg5_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg5_lower_c leg5_lower_2 leg5_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg5_lower_d leg5_lower_3 leg5 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_t5_p t5_dump t5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_t5_n t5_dump t5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_t5_p t5_out t5_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_t5_n t5_out t5_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_t5 iout t5_out leg5 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_t5 dump t5_dump leg5 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* thermometer leg 6
xleg6_upper_a ref leg6_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad B5
xleg6_upper_b leg6_upper_1 leg6_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg6_upper_c leg6_upper_2 leg6_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg6_upper_d leg6_upper_3 leg6_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg6_lower_a leg6_mid leg6_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad B6
xleg6_lower_b leg6_lower_1 leg6_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg6_lower_c leg6_lower_2 leg6_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xleg6_lower_d leg6_lower_3 leg6 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_t6_p t6_dump t6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_t6_n t6_dump t6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_t6_p t6_out t6_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_t6_n t6_out t6_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_t6 iout t6_out leg6 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_t6 dump t6_dump leg6 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ladder bit 4
xseries4_a ref series4_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad B7
xseries4_b series4_1 series4_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xseries4_c series4_2 series4_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xseries4_d series4_3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit4_upper_a tap4 bit4_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad B8
xbit4_upper_b bit4_upper_1 bit4_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit4_upper_c bit4_upper_2 bit4_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit4_upper_d bit4_upper_3 bit4_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit4_lower_a bit4_mid bit4_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad C1
xbit4_lower_b bit4_lower_1 bit4_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit4_lower_c bit4_lower_2 bit4_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit4_lower_d bit4_lower_3 bit4 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_b4_p b4_dump b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_b4_n b4_dump b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_b4_p b4_out b4_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_b4_n b4_out b4_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_b4 iout b4_out bit4 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_b4 dump b4_dump bit4 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ladder bit 3
xseries3_a tap4 series3_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad C2
xseries3_b series3_1 series3_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xseries3_c series3_2 series3_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xseries3_d series3_3 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit3_upper_a tap3 bit3_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad C3
xbit3_upper_b bit3_upper_1 bit3_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit3_upper_c bit3_upper_2 bit3_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit3_upper_d bit3_upper_3 bit3_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit3_lower_a bit3_mid bit3_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad C4
xbit3_lower_b bit3_lower_1 bit3_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit3_lower_c bit3_lower_2 bit3_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit3_lower_d bit3_lower_3 bit3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_b3_p b3_dump b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_b3_n b3_dump b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_b3_p b3_out b3_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_b3_n b3_out b3_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_b3 iout b3_out bit3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_b3 dump b3_dump bit3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ladder bit 2
xseries2_a tap3 series2_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad C5
xseries2_b series2_1 series2_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xseries2_c series2_2 series2_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xseries2_d series2_3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit2_upper_a tap2 bit2_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad C6
xbit2_upper_b bit2_upper_1 bit2_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit2_upper_c bit2_upper_2 bit2_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit2_upper_d bit2_upper_3 bit2_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit2_lower_a bit2_mid bit2_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad C7
xbit2_lower_b bit2_lower_1 bit2_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit2_lower_c bit2_lower_2 bit2_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit2_lower_d bit2_lower_3 bit2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_b2_p b2_dump b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_b2_n b2_dump b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_b2_p b2_out b2_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_b2_n b2_out b2_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_b2 iout b2_out bit2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_b2 dump b2_dump bit2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ladder bit 1
xseries1_a tap2 series1_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad C8
xseries1_b series1_1 series1_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xseries1_c series1_2 series1_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xseries1_d series1_3 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit1_upper_a tap1 bit1_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad D1
xbit1_upper_b bit1_upper_1 bit1_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit1_upper_c bit1_upper_2 bit1_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit1_upper_d bit1_upper_3 bit1_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit1_lower_a bit1_mid bit1_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad D2
xbit1_lower_b bit1_lower_1 bit1_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit1_lower_c bit1_lower_2 bit1_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit1_lower_d bit1_lower_3 bit1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_b1_p b1_dump b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_b1_n b1_dump b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_b1_p b1_out b1_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_b1_n b1_out b1_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_b1 iout b1_out bit1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_b1 dump b1_dump bit1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ladder bit 0
xseries0_a tap1 series0_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad D3
xseries0_b series0_1 series0_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xseries0_c series0_2 series0_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xseries0_d series0_3 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit0_upper_a tap0 bit0_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad D4
xbit0_upper_b bit0_upper_1 bit0_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit0_upper_c bit0_upper_2 bit0_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit0_upper_d bit0_upper_3 bit0_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit0_lower_a bit0_mid bit0_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad D5
xbit0_lower_b bit0_lower_1 bit0_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit0_lower_c bit0_lower_2 bit0_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xbit0_lower_d bit0_lower_3 bit0 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xinvert_b0_p b0_dump b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_b0_n b0_dump b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_b0_p b0_out b0_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_b0_n b0_out b0_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_b0 iout b0_out bit0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdump_b0 dump b0_dump bit0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* termination, 2R to DUMP
xend_upper_a tap0 end_upper_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad D6
xend_upper_b end_upper_1 end_upper_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xend_upper_c end_upper_2 end_upper_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xend_upper_d end_upper_3 end_mid vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xend_lower_a end_mid end_lower_1 vss sky130_fd_pr__res_high_po w=1.41 l=80.08 $ quad D7
xend_lower_b end_lower_1 end_lower_2 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xend_lower_c end_lower_2 end_lower_3 vss sky130_fd_pr__res_high_po w=1.41 l=80.08
xend_lower_d end_lower_3 end vss sky130_fd_pr__res_high_po w=1.41 l=80.08
* an always-on switch gives the termination the legs' Ron
xend dump vdd end vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* quad D8 is a dummy unit
.ends dac_core
