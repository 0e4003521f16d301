* chopped folded cascode
.subckt folded_cascode_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt folded_cascode fp fn op on d db ctl pcas ncas nbias vdd vss

* folding sources
xfold_p fp ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=4 nf=26 ad=15.08 as=15.08 pd=119.08 ps=119.08 $ 6.5 times the control diode for the 26 uA of pairs, sink and Gm5, Vdsat about 0.26 V at tt so that 1.6 V leaves room
xfold_n fn ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=4 nf=26 ad=15.08 as=15.08 pd=119.08 ps=119.08

* cascodes
xpcas_a branch_a pcas fp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ LVT for headroom under the folding nodes, long for gain at 125 C
xpcas_b branch_b pcas fn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xncas_a branch_a ncas sink_a vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xncas_b branch_b ncas sink_b vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* sinks
xsink_a sink_a nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 4 uA at low overdrive for headroom and noise
xsink_b sink_b nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* output chopper
* Both branches, cascodes included, sit inside the chopper, so no branch offset stays at DC.
* The switches carry no bias current, which makes a gap between d and db harmless.
xstraight_a branch_a op d db vdd vss folded_cascode_switch
xstraight_b branch_b on d db vdd vss folded_cascode_switch
xcross_a branch_a on db d vdd vss folded_cascode_switch
xcross_b branch_b op db d vdd vss folded_cascode_switch

* wire loads
cw_fp fp vss 10f
cw_fn fn vss 10f
cw_branch_a branch_a vss 10f
cw_branch_b branch_b vss 10f
cw_op op vss 10f
cw_on on vss 10f
cw_sink_a sink_a vss 10f
cw_sink_b sink_b vss 10f
cw_ctl ctl vss 10f
.ends
