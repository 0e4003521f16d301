* push-pull R-2R offset DAC referred to the rails

* logic cells, pfets at 0.18 um because 0.15 um leaks about 0.2 uA per um at 125 C
.subckt offset_dac_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt offset_dac_nand a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt offset_dac_and a b y vdd vss
xnand a b yb vdd vss offset_dac_nand
xinv yb y vdd vss offset_dac_inv
.ends

* y = in1 when select is high, else in0: two transmission gates, one always on.
* The code is static, so the chain of up to three gates before the restoring
* inverter in offset_dac_xor needs no drive. Four devices where three NAND gates
* took twelve: with the NAND gates this static logic took more than half of each
* whole-circuit transient's device-evaluation time.
.subckt offset_dac_mux in0 in1 select selectb y vdd vss
xpass0_n in0 selectb y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass0_p in0 select y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass1_n in1 select y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass1_p in1 selectb y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* leg bit with its complement, inverted when sign is high
.subckt offset_dac_xor a sign signb y yb vdd vss
xinv_a a ab vdd vss offset_dac_inv
xmux a ab sign signb y vdd vss offset_dac_mux
xinv_y y yb vdd vss offset_dac_inv
.ends

* The inverter is the leg switch, its on-resistance in series with a 350 kOhm leg.
* The widths halve over the top three legs, so that the chain below the top node
* carries about the same switch resistance as the top leg. The code 0 output then
* stays at vdd/2 whatever the nfet against pfet strength.
.subckt offset_dac_switch a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Two 350 kOhm elements in parallel make the same 175 kOhm with four times the
* area. They keep w = 2 um, because a wider element drifts from the others over
* the resistor corners (the width bias differs).
.subckt offset_dac_double a b vss
xhalf_a a b vss sky130_fd_pr__res_high_po w=2 l=2152.96
xhalf_b a b vss sky130_fd_pr__res_high_po w=2 l=2152.96
.ends

* 10-bit R-2R, leg 0 at the top with half the weight, legt terminating node 9
.subckt offset_dac_ladder top leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 legt vss
xleg0_a leg0 leg0_mid vss offset_dac_double $ four times the area near the top, where mismatch moves the code 0 output most
xleg0_b leg0_mid top vss offset_dac_double
xseries1 top node1 vss offset_dac_double
xleg1_a leg1 leg1_mid vss offset_dac_double
xleg1_b leg1_mid node1 vss offset_dac_double
xseries2 node1 node2 vss offset_dac_double
xleg2_a leg2 leg2_mid vss sky130_fd_pr__res_high_po w=2 l=1075.86 $ the same 175 kOhm at w = 2 um, 19.5 feedback units
xleg2_b leg2_mid node2 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xseries3 node2 node3 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg3_a leg3 leg3_mid vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg3_b leg3_mid node3 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xseries4 node3 node4 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg4_a leg4 leg4_mid vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg4_b leg4_mid node4 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xseries5 node4 node5 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg5_a leg5 leg5_mid vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg5_b leg5_mid node5 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xseries6 node5 node6 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg6_a leg6 leg6_mid vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg6_b leg6_mid node6 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xseries7 node6 node7 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg7_a leg7 leg7_mid vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg7_b leg7_mid node7 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xseries8 node7 node8 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg8_a leg8 leg8_mid vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg8_b leg8_mid node8 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xseries9 node8 node9 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg9_a leg9 leg9_mid vss sky130_fd_pr__res_high_po w=2 l=1075.86
xleg9_b leg9_mid node9 vss sky130_fd_pr__res_high_po w=2 l=1075.86
xlegt_a legt legt_mid vss sky130_fd_pr__res_high_po w=2 l=1075.86
xlegt_b legt_mid node9 vss sky130_fd_pr__res_high_po w=2 l=1075.86
.ends

* Two rail-referenced R-2R ladders, one a side. The fbn ladder's legs are always
* the complement of the fbp ladder's, so the two Thevenin voltages add to vdd and
* the currents into fbp and fbn are equal and opposite. Leg 0 and the termination
* carry the sign, legs 1 to 9 the magnitude code * 2^(3 - gain), so code 0 and
* dac_en low leave both sides at vdd/2.
* The correction at the input is code * 2^(3 - gain) * vdd * R2 / (512 * Rdac * 100),
* Rdac being the ladder's own 175 kOhm. That gives 10 mV * vdd / 1.8 V at code 63
* and gain 0, which no larger Rdac could reach from the rails.
.subckt offset_dac fbp fbn dac_en dac_sign dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_gain1 dac_gain0 vdd vss

* enable gating
xenable0 dac_code0 dac_en code0 vdd vss offset_dac_and
xenable1 dac_code1 dac_en code1 vdd vss offset_dac_and
xenable2 dac_code2 dac_en code2 vdd vss offset_dac_and
xenable3 dac_code3 dac_en code3 vdd vss offset_dac_and
xenable4 dac_code4 dac_en code4 vdd vss offset_dac_and
xenable5 dac_code5 dac_en code5 vdd vss offset_dac_and

* select lines
xinv_gain0 dac_gain0 gain0b vdd vss offset_dac_inv
xinv_gain1 dac_gain1 gain1b vdd vss offset_dac_inv
xinv_sign dac_sign signb vdd vss offset_dac_inv

* shift right by one for gain0
xshift1_2 vss code0 dac_gain0 gain0b half2 vdd vss offset_dac_mux
xshift1_3 code0 code1 dac_gain0 gain0b half3 vdd vss offset_dac_mux
xshift1_4 code1 code2 dac_gain0 gain0b half4 vdd vss offset_dac_mux
xshift1_5 code2 code3 dac_gain0 gain0b half5 vdd vss offset_dac_mux
xshift1_6 code3 code4 dac_gain0 gain0b half6 vdd vss offset_dac_mux
xshift1_7 code4 code5 dac_gain0 gain0b half7 vdd vss offset_dac_mux
xshift1_8 code5 vss dac_gain0 gain0b half8 vdd vss offset_dac_mux

* shift right by two for gain1
xshift2_0 vss half2 dac_gain1 gain1b weight0 vdd vss offset_dac_mux
xshift2_1 vss half3 dac_gain1 gain1b weight1 vdd vss offset_dac_mux
xshift2_2 half2 half4 dac_gain1 gain1b weight2 vdd vss offset_dac_mux
xshift2_3 half3 half5 dac_gain1 gain1b weight3 vdd vss offset_dac_mux
xshift2_4 half4 half6 dac_gain1 gain1b weight4 vdd vss offset_dac_mux
xshift2_5 half5 half7 dac_gain1 gain1b weight5 vdd vss offset_dac_mux
xshift2_6 half6 half8 dac_gain1 gain1b weight6 vdd vss offset_dac_mux
xshift2_7 half7 vss dac_gain1 gain1b weight7 vdd vss offset_dac_mux
xshift2_8 half8 vss dac_gain1 gain1b weight8 vdd vss offset_dac_mux

* sign
xsign0 weight0 dac_sign signb bit0 bitb0 vdd vss offset_dac_xor
xsign1 weight1 dac_sign signb bit1 bitb1 vdd vss offset_dac_xor
xsign2 weight2 dac_sign signb bit2 bitb2 vdd vss offset_dac_xor
xsign3 weight3 dac_sign signb bit3 bitb3 vdd vss offset_dac_xor
xsign4 weight4 dac_sign signb bit4 bitb4 vdd vss offset_dac_xor
xsign5 weight5 dac_sign signb bit5 bitb5 vdd vss offset_dac_xor
xsign6 weight6 dac_sign signb bit6 bitb6 vdd vss offset_dac_xor
xsign7 weight7 dac_sign signb bit7 bitb7 vdd vss offset_dac_xor
xsign8 weight8 dac_sign signb bit8 bitb8 vdd vss offset_dac_xor

* leg switches
xswitch_p0 dac_sign leg_p0 vdd vss offset_dac_switch wn=8 wp=16 $ top leg, the widest switch
xswitch_n0 signb leg_n0 vdd vss offset_dac_switch wn=8 wp=16
xswitch_p1 bitb8 leg_p1 vdd vss offset_dac_switch wn=4 wp=8
xswitch_n1 bit8 leg_n1 vdd vss offset_dac_switch wn=4 wp=8
xswitch_p2 bitb7 leg_p2 vdd vss offset_dac_switch wn=2 wp=4
xswitch_n2 bit7 leg_n2 vdd vss offset_dac_switch wn=2 wp=4
xswitch_p3 bitb6 leg_p3 vdd vss offset_dac_switch wn=1 wp=2
xswitch_n3 bit6 leg_n3 vdd vss offset_dac_switch wn=1 wp=2
xswitch_p4 bitb5 leg_p4 vdd vss offset_dac_switch wn=1 wp=2
xswitch_n4 bit5 leg_n4 vdd vss offset_dac_switch wn=1 wp=2
xswitch_p5 bitb4 leg_p5 vdd vss offset_dac_switch wn=1 wp=2
xswitch_n5 bit4 leg_n5 vdd vss offset_dac_switch wn=1 wp=2
xswitch_p6 bitb3 leg_p6 vdd vss offset_dac_switch wn=1 wp=2
xswitch_n6 bit3 leg_n6 vdd vss offset_dac_switch wn=1 wp=2
xswitch_p7 bitb2 leg_p7 vdd vss offset_dac_switch wn=1 wp=2
xswitch_n7 bit2 leg_n7 vdd vss offset_dac_switch wn=1 wp=2
xswitch_p8 bitb1 leg_p8 vdd vss offset_dac_switch wn=1 wp=2
xswitch_n8 bit1 leg_n8 vdd vss offset_dac_switch wn=1 wp=2
xswitch_p9 bitb0 leg_p9 vdd vss offset_dac_switch wn=1 wp=2
xswitch_n9 bit0 leg_n9 vdd vss offset_dac_switch wn=1 wp=2
xswitch_pt signb leg_pt vdd vss offset_dac_switch wn=1 wp=2
xswitch_nt dac_sign leg_nt vdd vss offset_dac_switch wn=1 wp=2

* ladders
xladder_p fbp leg_p0 leg_p1 leg_p2 leg_p3 leg_p4 leg_p5 leg_p6 leg_p7 leg_p8 leg_p9 leg_pt vss offset_dac_ladder
xladder_n fbn leg_n0 leg_n1 leg_n2 leg_n3 leg_n4 leg_n5 leg_n6 leg_n7 leg_n8 leg_n9 leg_nt vss offset_dac_ladder

* wire loads
cw_dac_gain0 dac_gain0 vss 10f
cw_gain0b gain0b vss 10f
cw_dac_gain1 dac_gain1 vss 10f
cw_gain1b gain1b vss 10f
cw_dac_sign dac_sign vss 10f
cw_signb signb vss 10f
cw_code0 code0 vss 5f
cw_code1 code1 vss 5f
cw_code2 code2 vss 5f
cw_code3 code3 vss 5f
cw_code4 code4 vss 5f
cw_code5 code5 vss 5f
.ends
