* constant-gm bias with start-up
.subckt bias nbias_gm nbias_fc nbias_cmfb ncas pcas pbias_out nbias_rrl bias_ok vdd vss

* constant-gm core
xcore_n1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 4 uA a branch
xcore_n2 pcore ncore degenerate vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28 $ four times core_n1
xcore degenerate vss vss sky130_fd_pr__res_high_po w=1 l=54
xcore_p1 ncore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xcore_p2 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* start-up
xstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, LVT so that it pulls up at low supply
* The sense device is wide so that start sits at ground once the core runs. A start node
* left halfway up keeps the kick partly on, and with fast nfets kick and core then ring
* at 20 to 30 MHz through the cascode gates.
xstart_sense start ncore vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ eight times the kick
xstart_kick pcore start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready flag
xready_n1 ready_1 start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_p1 ready_1 start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xready_n2 ready_2 ready_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_p2 ready_2 ready_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xready_n3 bias_ok ready_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_p3 bias_ok ready_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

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
cw_nbias_gm nbias_gm vss 20f
cw_nbias_fc nbias_fc vss 20f
cw_nbias_cmfb nbias_cmfb vss 20f
cw_ncas ncas vss 20f
cw_pcas pcas vss 20f
cw_pbias_out pbias_out vss 20f
.ends
