novrip local loops bench: common-mode loop of the amplifier with the choppers held in either phase, and the ripple-loop integrator's own loops
* The common-mode loop is opened at every gate that the feedback network drives (the CMFB's
* input and Gm2's inputs), so both common-mode paths, through the CMFB and through Gm2's
* tail, are inside the measured loop.
.param phase1=1
.include netlist/novrip.spice
.include benches/bridge_load.inc

vdd vdd 0 {vdd}
vbridge br 0 {vdd}
vsigp inp bp 0
vsign bn inn 0

* phases held through 1 kOhm
vph1 ph1s 0 {vdd*phase1}
vph2 ph2s 0 {vdd*(1-phase1)}
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k

* ripple loop held, DAC off, CMFB and Gm2 fed from the break
xdut vdd 0 inp inn outp outn ph1 ph2 0 0 0 0 0 0 0 0 0 0 0
+ fbp fbn cm fbp_gate fbn_gate cm_gate novrip_core

* The CMFB also has a state with no folding current, which the operating point can
* land in. Start near the working one.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cm)={vdd/2} v(cm_gate)={vdd/2}

* break: closed at DC through a buffered hold, open above a millihertz, common-mode injection
* A 1e9 H series break left the AC matrix so ill-conditioned that the default solver
* returned noise in one chopper phase with the extracted transconductor.
ebuffer_cm buffered_cm 0 cm 0 1
ebuffer_p buffered_p 0 fbp 0 1
ebuffer_n buffered_n 0 fbn 0 1
rhold_cm buffered_cm held_cm 1
rhold_p buffered_p held_p 1
rhold_n buffered_n held_n 1
chold_cm held_cm 0 1e3
chold_p held_p 0 1e3
chold_n held_n 0 1e3
ebreak_cm cm_gate inj held_cm 0 1
ebreak_p fbp_gate inj held_p 0 1
ebreak_n fbn_gate inj held_n 0 1
vinj inj 0 dc 0 ac 1

* The integrator's run-mode surroundings, repeated from the ripple loop because its loops
* close inside that block: integrating capacitors, CH4 held in one phase with the sense
* capacitors to the amplifier outputs at AC ground, the hold switches open, and Gm5's input pair.
.subckt integrator_network sum_p sum_n int_p int_n nbias vdd vss
xsense_p vss sense_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsense_n vss sense_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xchop_pp_n sense_p vdd sum_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as CH4
xchop_pp_p sense_p vss sum_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as CH4
xchop_nn_n sense_n vdd sum_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as CH4
xchop_nn_p sense_n vss sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as CH4
xchop_pn_n sense_p vss sum_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as CH4
xchop_pn_p sense_p vdd sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as CH4
xchop_np_n sense_n vss sum_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as CH4
xchop_np_p sense_n vdd sum_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as CH4
xintegrate_p int_p sum_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xintegrate_n int_n sum_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xreset_p_n int_p vss sum_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the hold switches
xreset_p_p int_p vdd sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the hold switches
xreset_n_n int_n vss sum_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the hold switches
xreset_n_p int_n vdd sum_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the hold switches
xshort_n int_p vss int_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the hold switches
xshort_p int_p vdd int_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the hold switches
xgm5_p vdd int_n gm5_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Gm5
xgm5_n vdd int_p gm5_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Gm5
xgm5_degenerate gm5_p gm5_n vss sky130_fd_pr__res_high_po w=0.35 l=145
xgm5_tail_p gm5_p nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Gm5
xgm5_tail_n gm5_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Gm5
cw_sense_p sense_p vss 10f
cw_sense_n sense_n vss 10f
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f
cw_int_p int_p vss 10f
cw_int_n int_n vss 10f
.ends

* integrator bias from a bias block of its own, through the ripple loop's own bias
xbias_int nbias_gm_int nbias_fc_int nbias_cmfb_int ncas_bias_int pcas_bias_int pbias_out_int nbias_int bias_ok_int
+ vdd 0 bias
xreference_int nbias_int ref_in ref_out ncas_int pcas_int pload_int npseudo ppseudo vdd 0 ripple_loop_bias

* differential loop, Tian's voltage and current injection at the amplifier inputs
xota_dm gate_p gate_n int_p int_n int_p int_n nbias_int ref_in ref_out ncas_int pcas_int pload_int npseudo ppseudo vdd 0 ripple_loop_ota
xnetwork_dm sum_p sum_n int_p int_n nbias_int vdd 0 integrator_network
vtian_p gate_p sum_p dc 0 ac 0.5
vtian_n sum_n gate_n dc 0 ac 0.5
itian_p 0 gate_p dc 0 ac 0
itian_n gate_n 0 dc 0 ac 0

* common-mode loop, Tian's injection at the amplifier outputs, so both common-mode paths
* (its CMFB and the integrating capacitors) are inside the measured loop
xota_cm cgate_p cgate_n cout_p cout_n cload_p cload_n nbias_int ref_in ref_out ncas_int pcas_int pload_int npseudo ppseudo vdd 0 ripple_loop_ota
xnetwork_cm cgate_p cgate_n cload_p cload_n nbias_int vdd 0 integrator_network
vctian_p cload_p cout_p dc 0 ac 1
vctian_n cload_n cout_n dc 0 ac 1
ictian_p 0 cload_p dc 0 ac 0
ictian_n 0 cload_n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 100meg
let loop = -v(cm) / v(cm_gate)
let re = real(loop)
let im = imag(loop)
wrdata cmfb_phase1.txt re im
let dm_voltage = v(gate_p) - v(gate_n)
let cm_voltage = (v(cload_p) + v(cload_n)) / 2

* second run: current injection; T = -x/(1+x) with x the sum of the two ratios
alter @vtian_p[acmag] = 0
alter @vtian_n[acmag] = 0
alter @itian_p[acmag] = 0.5
alter @itian_n[acmag] = 0.5
alter @vctian_p[acmag] = 0
alter @vctian_n[acmag] = 0
alter @ictian_p[acmag] = 1
alter @ictian_n[acmag] = 1
ac dec 20 1 100meg
let x = ac1.dm_voltage - i(vtian_p) - i(vtian_n)
let loop = -x / (1 + x)
let re = real(loop)
let im = imag(loop)
wrdata int_dm.txt re im
let x = ac1.cm_voltage - (i(vctian_p) + i(vctian_n)) / 2
let loop = -x / (1 + x)
let re = real(loop)
let im = imag(loop)
wrdata int_cm.txt re im

* third run: the amplifier's choppers held in the other phase
alterparam phase1=0
reset
* The integrator's injections share the bias with the amplifier, so they stay off here.
alter @vtian_p[acmag] = 0
alter @vtian_n[acmag] = 0
alter @itian_p[acmag] = 0
alter @itian_n[acmag] = 0
alter @vctian_p[acmag] = 0
alter @vctian_n[acmag] = 0
alter @ictian_p[acmag] = 0
alter @ictian_n[acmag] = 0
ac dec 20 1 100meg
let loop = -v(cm) / v(cm_gate)
let re = real(loop)
let im = imag(loop)
wrdata cmfb_phase2.txt re im
.endc
.end
