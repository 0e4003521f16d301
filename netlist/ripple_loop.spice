* ripple reduction loop

.subckt ripple_loop_bias nbias ref_in ref_out ncas pcas pload npseudo ppseudo vdd vss
* reference and mirrors
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA from the bias block
xsink_load pload nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xload_reference_1 pload pload load_reference_stack1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ load density, 0.5 uA
xload_reference_2 load_reference_stack1 pload load_reference_stack2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_reference_3 load_reference_stack2 pload load_reference_stack3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_reference_4 load_reference_stack3 pload load_reference_stack4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_reference_5 load_reference_stack4 pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input common-mode reference
xsource_reference ref_in pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA
xdiode_reference ref_in ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tracks the input pair threshold

* output common-mode reference
* Followers of ncas and pcas mark the edges of the window where both cascodes stay saturated,
* and ref_out takes their midpoint. Hot at 1.6 V the window is only 0.26 V wide, and a fixed
* shift above ref_in put the outputs at its PMOS edge at fs.
xfollow_ncas vdd ncas window_low vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 20 times the cascodes' W/L, so Vgs sits near their Vgs - Vdsat
xsink_window window_low nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xsource_window window_high pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA
xfollow_pcas vss pcas window_high vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 times the cascodes' W/L, so Vsg sits near their Vsg - Vdsat
xdivide_high window_high ref_out vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 Mohm, leaves the followers at least 0.2 uA across a 1.1 V window
xdivide_low ref_out window_low vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ equal to the upper half

* cascode gates
xsource_ncas ncas pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA
xdiode_ncas_1 ncas ncas diode_ncas_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ leaves the input pair 0.13 to 0.22 V, so that the window keeps 0.26 V hot at 1.6 V
xdiode_ncas_2 diode_ncas_stack1 ncas diode_ncas_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode_ncas_3 diode_ncas_stack2 ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink_pcas pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.25 uA
xdiode_pcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ leaves about 0.3 V across the loads at ff, 125 C

* pseudo-resistor gates
* The replicas share the pseudo-resistors' source at ref_in, so 25 nA through about 45 times
* their W/L holds each pseudo-resistor between 45 and 70 Mohm over corners.
xsource_npseudo_1 npseudo pload source_npseudo_stack1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 25 nA
xsource_npseudo_2 source_npseudo_stack1 pload source_npseudo_stack2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_npseudo_3 source_npseudo_stack2 pload source_npseudo_stack3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_npseudo_4 source_npseudo_stack3 pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_n npseudo npseudo ref_in vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 45 times the pseudo-resistor W/L
xsink_ppseudo_1 ppseudo nbias sink_ppseudo_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 25 nA
xsink_ppseudo_2 sink_ppseudo_stack1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreplica_p ppseudo ppseudo ref_in vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 45 times the pseudo-resistor W/L

* wire loads
cw_ref_in ref_in vss 10f
cw_ref_out ref_out vss 10f
cw_window_low window_low vss 10f
cw_window_high window_high vss 10f
cw_ncas ncas vss 10f
cw_pcas pcas vss 10f
cw_pload pload vss 10f
cw_npseudo npseudo vss 10f
cw_ppseudo ppseudo vss 10f
cw_nbias nbias vss 10f

* bias decoupling
xdecouple_reference ref_in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt ripple_loop_ota inp inn outp outn cm_sense_p cm_sense_n nbias ref_in ref_out ncas pcas pload npseudo ppseudo vdd vss
* input pair
xinp drain_n inp tail vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ 2000 um2 for the offset budget
xinn drain_p inn tail vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ 2000 um2 for the offset budget
xtail tail cm_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 times the CMFB diode, 2 uA

* cascodes
xcascode_nn outn ncas drain_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_np outp ncas drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_pn outn pcas load_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_pp outp pcas load_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads
xload_n_1 load_n pload load_n_stack1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low density, so that the stack and its cascode fit in 0.7 V at ff, 125 C, 1.6 V
xload_n_2 load_n_stack1 pload load_n_stack2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_n_3 load_n_stack2 pload load_n_stack3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_n_4 load_n_stack3 pload load_n_stack4 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_n_5 load_n_stack4 pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_p_1 load_p pload load_p_stack1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low density, so that the stack and its cascode fit in 0.7 V at ff, 125 C, 1.6 V
xload_p_2 load_p_stack1 pload load_p_stack2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_p_3 load_p_stack2 pload load_p_stack3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_p_4 load_p_stack3 pload load_p_stack4 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_p_5 load_p_stack4 pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* common-mode feedback
xcm_sense_p cm_mirror cm_sense_p cm_tail_p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ wide linear range
xcm_reference_p vdd ref_out cm_tail_p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ wide linear range
xcm_sense_n cm_mirror cm_sense_n cm_tail_n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ wide linear range
xcm_reference_n vdd ref_out cm_tail_n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ wide linear range
xcm_tail_p cm_tail_p nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.25 uA
xcm_tail_n cm_tail_n nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.25 uA
xcm_mirror_diode cm_mirror cm_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm_mirror cm_gate cm_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm_diode cm_gate cm_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input common-mode path
* Weak-inversion pseudo-resistors to ref_in, 22 to 35 Mohm a side at zero bias, keep
* junction leakage from walking the summing nodes yet leak little differential charge.
xpseudo_np inp npseudo ref_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpseudo_pp inp ppseudo ref_in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpseudo_nn inn npseudo ref_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpseudo_pn inn ppseudo ref_in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_cm_gate cm_gate vss 10f
cw_cm_mirror cm_mirror vss 10f
cw_tail tail vss 10f
.ends

.subckt ripple_loop outp outn fp fn d db rrl_en bias_ok nbias vdd vss
xbias nbias ref_in ref_out ncas pcas pload npseudo ppseudo vdd vss ripple_loop_bias

* sense capacitors
xsense_p outp sense_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsense_n outn sense_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* demodulator
xchop_pp_n sense_p d sum_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchop_pp_p sense_p db sum_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchop_nn_n sense_n d sum_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchop_nn_p sense_n db sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchop_pn_n sense_p db sum_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchop_pn_p sense_p d sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchop_np_n sense_n db sum_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchop_np_p sense_n d sum_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* integrator
xota sum_p sum_n int_p int_n int_p int_n nbias ref_in ref_out ncas pcas pload npseudo ppseudo vdd vss ripple_loop_ota
xintegrate_p int_p sum_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xintegrate_n int_n sum_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* hold control
xnand_p1 hold rrl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_p2 hold bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_n1 hold rrl_en nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand_n2 nand_mid bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvert_p run hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvert_n run hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold switches
* In hold the amplifier runs as a follower with its outputs shorted, so gm5 carries
* no differential current and the summing nodes sit at the output common mode.
xreset_p_n int_p hold sum_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset_p_p int_p run sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset_n_n int_n hold sum_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset_n_p int_n run sum_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshort_n int_p hold int_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshort_p int_p run int_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nulling transconductor
* The fp device takes its gate from int_n because an excess current into fp drives int_n up.
xgm5_p fp int_n gm5_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgm5_n fn int_p gm5_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgm5_degenerate gm5_p gm5_n vss sky130_fd_pr__res_high_po w=0.35 l=145 $ gm5 near 6 uS, so that the integrator holds half the voltage for the same correction
xgm5_tail_p gm5_p nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, a copy of the bias diode
xgm5_tail_n gm5_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, a copy of the bias diode

* wire loads
cw_sense_p sense_p vss 10f
cw_sense_n sense_n vss 10f
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f
cw_int_p int_p vss 10f
cw_int_n int_n vss 10f
cw_hold hold vss 10f
cw_run run vss 10f
cw_gm5_p gm5_p vss 10f
cw_gm5_n gm5_n vss 10f
.ends
