* chopped LVT input transconductor
.subckt transconductor_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 630 Ohm with the pfet at ss, 1.6 V, 125 C
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
.ends

.subckt transconductor inp inn outp outn c1 c1b c2 c2b nbias vdd vss

* input chopper
xstraight_a inp gate_a c1 c1b vdd vss transconductor_switch
xstraight_b inn gate_b c1 c1b vdd vss transconductor_switch
xcross_a inn gate_a c2 c2b vdd vss transconductor_switch
xcross_b inp gate_b c2 c2b vdd vss transconductor_switch

* pair
xpair_a outp gate_a tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ W*L = 40 um2 for about 2 mV offset sigma, moderate inversion at 10 uA
xpair_b outn gate_b tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xdummy_a vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy_b vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6 $ 20 uA, large so that both transconductors' tails match

* wire loads
cw_gate_a gate_a vss 10f
cw_gate_b gate_b vss 10f
cw_tail tail vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends
