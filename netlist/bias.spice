* constant-gm bias with start-up
.subckt bias nbias_gm nbias_fc nbias_cmfb ncas pcas pbias_out nbias_rrl bias_ok vdd vss

* constant-gm core
* Both non-diode core devices are cascoded, so the core current moves by under 1% from
* 1.5 V of supply up.
xcore_n1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 4 uA a branch
xcore_n2 core_drain ncore degenerate vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28 $ four times core_n1
xcore_ncascode pcore ncas core_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ LVT, so that core_n2 keeps 0.2 V at ss and 1.6 V
xcore degenerate vss vss sky130_fd_pr__res_high_po w=1 l=51 $ sets 4 uA with the cascodes in place
xcore_p1 p1_drain pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=2 nf=4 ad=1.22 as=1.22 pd=10.72 ps=10.72 $ 5% wide for the Vds it lost to its cascode
xcore_pcascode ncore pcascode_gate p1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xcore_p2 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* core PMOS cascode gate
xpcascode_diode pcascode_gate pcascode_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ leaves core_p1 0.3 to 0.65 V over corners
xpcascode_sink pcascode_gate ncore vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA

* start-up
xstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, LVT so that it pulls up at low supply
* The sense device is wide so that start sits at ground once the core runs. A start node
* left halfway up keeps the kick partly on, and with fast nfets kick and core then ring
* at 20 to 30 MHz through the cascode gates.
xstart_sense start ncore vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ eight times the kick
xstart_kick pcore start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready flag
* A leg that copies the core's current through a resistor needs about 0.4 V more supply
* than the core does, so it carries its full share only once the core is regulated. It is
* compared with half the core's current, so mismatch barely moves the release.
xready_leg ready_leg pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ core_p2
xready_drop_1 ready_leg ready_drop1 vss sky130_fd_pr__res_high_po w=1 l=175 $ 700 squares in four, about 0.4 V at the core current
xready_drop_2 ready_drop1 ready_drop2 vss sky130_fd_pr__res_high_po w=1 l=175
xready_drop_3 ready_drop2 ready_drop3 vss sky130_fd_pr__res_high_po w=1 l=175
xready_drop_4 ready_drop3 ready_diode vss sky130_fd_pr__res_high_po w=1 l=175
xready_diode ready_diode ready_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ core_n1
xready_half ready_sense pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ half the core current
xready_sink ready_sense ready_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ the leg's current

* flag logic: bias_ok = NOR(not ready, start), its rise delayed
xready_n1 ready_1 ready_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_p1 ready_1 ready_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xready_n2 ready_2 ready_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_p2 ready_2 ready_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xready_nor_n1 ready_3 ready_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_nor_n2 ready_3 start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_nor_p1 ready_nor ready_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xready_nor_p2 ready_3 start ready_nor vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xready_n3 ready_3b ready_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_p3 ready_3b ready_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xready_delay_n ready_delay ready_3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_delay_p ready_delay ready_3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, sets the rise delay with the capacitor
xready_delay_c ready_delay vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xready_n4 ready_4 ready_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_p4 ready_4 ready_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xready_n5 bias_ok ready_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_p5 bias_ok ready_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* transconductor tails
xmirror_gm nbias_gm pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ 5 uA
xdiode_gm nbias_gm nbias_gm vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ a quarter of a tail

* folded cascode sinks
xmirror_fc nbias_fc pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2 uA
xdiode_fc nbias_fc nbias_fc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ half a sink

* common-mode feedback tails
xmirror_cmfb nbias_cmfb pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2 uA
xdiode_cmfb nbias_cmfb nbias_cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* NMOS cascode gate
xmirror_ncas ncas pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2 uA
xncas ncas ncas_diode vss sky130_fd_pr__res_high_po w=0.35 l=130 $ leaves about 0.2 V across the sinks
xdiode_ncas ncas_diode ncas_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one cascode finger

* PMOS cascode gate
xdiode_pcas_1 pcas_stack1 pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three folding source fingers in series at six times their current density
xdiode_pcas_2 pcas_stack2 pcas pcas_stack1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_pcas_3 pcas pcas pcas_stack2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_pcas pcas ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2 uA

* output stage loads
xsink_out pbias_out ncore vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ 5 uA
xdiode_out pbias_out pbias_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ripple loop bias
xmirror_rrl nbias_rrl pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2 uA out

* wire loads
cw_ncore ncore vss 20f
cw_pcore pcore vss 20f
cw_core_drain core_drain vss 20f
cw_p1_drain p1_drain vss 20f
cw_pcascode_gate pcascode_gate vss 20f
cw_nbias_gm nbias_gm vss 20f
cw_nbias_fc nbias_fc vss 20f
cw_nbias_cmfb nbias_cmfb vss 20f
cw_ncas ncas vss 20f
cw_pcas pcas vss 20f
cw_pbias_out pbias_out vss 20f
.ends
