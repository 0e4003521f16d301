novrip local loops bench: common-mode loop of the amplifier and the ripple-loop integrator's own loops
* The amplifier's blocks are placed as in novrip. Its common-mode loop is opened at every gate
* that the feedback network drives (the CMFB's input and Gm2's inputs), so both common-mode
* paths, through the CMFB and through Gm2's tail, are inside the measured loop.
.include benches/bridge_load.inc

vdd vdd 0 {vdd}
vbridge br 0 {vdd}
vsigp inp bp 0
vsign bn inn 0

* phases held through 1 kOhm
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k

* amplifier, CMFB and Gm2 fed from the break
xclk ph1 ph2 c1 c1b c2 c2b d db vdd 0 clock_driver
xbias nbias_gm nbias_fc nbias_cmfb ncas pcas pbias_out nbias_rrl bias_ok vdd 0 bias
xgm1 inp inn fp fn c1 c1b c2 c2b nbias_gm vdd 0 transconductor
xgm2 fbp_gate fbn_gate fn fp c1 c1b c2 c2b nbias_gm vdd 0 transconductor
xfc fp fn op on d db ctl pcas ncas nbias_fc vdd 0 folded_cascode
xout op on outp outn pbias_out vdd 0 output_stage
xcmfb cm_gate ctl nbias_cmfb vdd 0 common_mode_feedback
xrrl outp outn fp fn d db 0 bias_ok nbias_rrl vdd 0 ripple_loop
xfb outp outn fbp fbn cm 0 feedback_network
xdac fbp fbn 0 0 0 0 0 0 0 0 0 0 vdd 0 offset_dac

* break: closed at DC, open above a millihertz, common-mode injection
lbreak_cm cm cm_gate 1e9
lbreak_p fbp fbp_gate 1e9
lbreak_n fbn fbn_gate 1e9
cinj_cm cm_gate inj 1e3
cinj_p fbp_gate inj 1e3
cinj_n fbn_gate inj 1e3
vinj inj 0 dc 0 ac 1

* integrator fixture: the ripple loop's amplifier with its own bias and capacitors, loops broken
ibias_int vdd nbias_int 2u
xbias_int nbias_int ref_in ref_out ncas_int pcas_int pload_int npseudo ppseudo vdd 0 ripple_loop_bias

* differential loop, Tian's voltage and current injection at the amplifier inputs
xota_dm gate_p gate_n int_p int_n int_p int_n nbias_int ref_in ref_out ncas_int pcas_int pload_int npseudo ppseudo vdd 0 ripple_loop_ota
xcint_p int_p sum_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcint_n int_n sum_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcs_p sum_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcs_n sum_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vtian_p gate_p sum_p dc 0 ac 0.5
vtian_n sum_n gate_n dc 0 ac 0.5
itian_p 0 gate_p dc 0 ac 0
itian_n gate_n 0 dc 0 ac 0

* common-mode loop, Tian's injection at the amplifier outputs, so both common-mode paths
* (its CMFB and the integrating capacitors) are inside the measured loop
xota_cm cgate_p cgate_n cout_p cout_n cload_p cload_n nbias_int ref_in ref_out ncas_int pcas_int pload_int npseudo ppseudo vdd 0 ripple_loop_ota
xccint_p cload_p cgate_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xccint_n cload_n cgate_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xccs_p cgate_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccs_n cgate_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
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
wrdata cmfb.txt re im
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
.endc
.end
