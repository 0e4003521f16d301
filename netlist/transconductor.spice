* chopped LVT input transconductor

.subckt transconductor inp inn outp outn c1 c2 nbias vss

* input chopper
* NMOS-only switches. A complementary gate's pfet (lvt, L = 0.35 um) carries about five
* times the nfet's channel charge and opened one inverter later, which left up to 1.4 mV
* across the floating gates in each non-overlap gap.
* Each switch is drawn as two halves at mirror places in two rows, with dummies at the row ends.
xstraight_a1 inp c1 gate_a vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=9.9 ps=19.8 $ two halves make 14 um, about 650 Ohm at ss, 1.6 V, 125 C; L at minimum for the least charge per Ohm
xstraight_a2 inp c1 gate_a vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=9.9 ps=19.8
xstraight_b1 inn c1 gate_b vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=9.9 ps=19.8
xstraight_b2 inn c1 gate_b vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=9.9 ps=19.8
xcross_a1 inn c2 gate_a vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=9.9 ps=19.8
xcross_a2 inn c2 gate_a vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=9.9 ps=19.8
xcross_b1 inp c2 gate_b vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=9.9 ps=19.8
xcross_b2 inp c2 gate_b vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=9.9 ps=19.8
xswitch_dummy1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ one switch finger, so that the outer halves see a like edge
xswitch_dummy2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xswitch_dummy3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xswitch_dummy4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* gate hold capacitors
* Both phases' switches are open in the gap, so the gates float. 0.5 pF a side divides
* the switches' charge mismatch by about three and costs the bridge only a 14 MOhm
* switched-capacitor load.
xhold_a gate_a vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xhold_b gate_b vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pair
xpair_a outp gate_a tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ W*L = 40 um2 for about 2 mV offset sigma, moderate inversion at 10 uA
xpair_b outn gate_b tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xdummy_a vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy_b vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6 $ 20 uA, large so that both transconductors' tails match
.ends
