core loop gains with held choppers

* supplies
vsupply vdd 0 {vdd}
vbridge bridge 0 {vdd}
vi_bias vdd vdd_bias 0
vi_gm1 vdd vdd_gm1 0
vi_gm2 vdd vdd_gm2 0
vi_fc vdd vdd_fc 0
vi_out vdd vdd_out 0
vi_cmfb vdd vdd_cmfb 0

* bridge with the signal in series with its upper arms
vsignal signal 0 0
esignal_p arm_p bridge signal 0 1
esignal_n arm_n bridge signal 0 -1
rbridge_1 arm_p inp 5k
rbridge_2 inp 0 5k
rbridge_3 arm_n inn 5k
rbridge_4 inn 0 5k

* core
xbias nbias_gm nbias_fc nbias_cmfb ncas pcas pbias_out nbias_rrl bias_ok vdd_bias 0 bias
xgm1 inp inn fp fn c1 c1b c2 c2b nbias_gm vdd_gm1 0 transconductor
xgm2 fbp fbn fn fp c1 c1b c2 c2b nbias_gm vdd_gm2 0 transconductor
xfc fp fn op on d db ctl pcas ncas nbias_fc vdd_fc 0 folded_cascode
xout op on outp outn pbias_out vdd_out 0 output_stage
xcmfb cm ctl nbias_cmfb vdd_cmfb 0 common_mode_feedback

* ripple loop bias diode stand-in
xrrl_diode nbias_rrl nbias_rrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback network
xr2_p_0 outp r2_p_1 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_p_1 r2_p_1 r2_p_2 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_p_2 r2_p_2 r2_p_3 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_p_3 r2_p_3 r2_p_4 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_p_4 r2_p_4 r2_p_5 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_p_5 r2_p_5 r2_p_6 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_p_6 r2_p_6 r2_p_7 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_p_7 r2_p_7 r2_p_8 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_p_8 r2_p_8 r2_p_9 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_p_9 r2_p_9 r2_p_10 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_p_10 r2_p_10 fb_net_p 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_p_0 fb_net_p cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_p_1 fb_net_p cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_p_2 fb_net_p cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_p_3 fb_net_p cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_p_4 fb_net_p cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_p_5 fb_net_p cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_p_6 fb_net_p cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_p_7 fb_net_p cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_p_8 fb_net_p cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_0 outn r2_n_1 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_1 r2_n_1 r2_n_2 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_2 r2_n_2 r2_n_3 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_3 r2_n_3 r2_n_4 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_4 r2_n_4 r2_n_5 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_5 r2_n_5 r2_n_6 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_6 r2_n_6 r2_n_7 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_7 r2_n_7 r2_n_8 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_8 r2_n_8 r2_n_9 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_9 r2_n_9 r2_n_10 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr2_n_10 r2_n_10 fb_net_n 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_n_0 fb_net_n cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_n_1 fb_net_n cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_n_2 fb_net_n cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_n_3 fb_net_n cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_n_4 fb_net_n cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_n_5 fb_net_n cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_n_6 fb_net_n cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_n_7 fb_net_n cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5
xr1_n_8 fb_net_n cm_net 0 sky130_fd_pr__res_high_po w=1 l=26.5

* load
rload outp outn 100k
cload outp outn 10p
cload_p outp 0 2p
cload_n outn 0 2p


* held choppers, phase 1 when phase = 1
.param phase = 1
vc1 c1 0 {vdd*phase}
vc1b c1b 0 {vdd*(1-phase)}
vc2 c2 0 {vdd*(1-phase)}
vc2b c2b 0 {vdd*phase}
vd d 0 {vdd*phase}
vdb db 0 {vdd*(1-phase)}

* loop breaks at Gm2's gates and the CMFB's input
lbreak_p fb_net_p fbp 1e9
lbreak_n fb_net_n fbn 1e9
lbreak_cm cm_net cm 1e9
cinject_p fbp inject_p 1
cinject_n fbn inject_n 1
cinject_cm cm inject_cm 1
vinject_p inject_p 0 0 ac 0.5
vinject_n inject_n 0 0 ac 0.5 180
vinject_cm inject_cm 0 0 ac 0

.control
ac dec 40 10 1e9
let t = -(v(fb_net_p)-v(fb_net_n))/(v(fbp)-v(fbn))
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac fu_1 when tdb=0
meas ac ph_1 find tph at=fu_1
let dcgain = tdb[0]
echo "loop_dc_db_phase1 = $&dcgain"
let pm1 = 180+ph_1
let fu1_khz = fu_1/1000
echo "fu_phase1_khz = $&fu1_khz"
echo "pm_phase1 = $&pm1"
set pm_first = "$&pm1"

alter vinject_p ac = 0
alter vinject_n ac = 0
alter vinject_cm ac = 1
ac dec 40 10 1e9
let tc = -v(cm_net)/v(cm)
let tcdb = db(tc)
let tcph = cph(tc)*180/pi
meas ac fu_cm when tcdb=0
meas ac ph_cm find tcph at=fu_cm
let pmcm = 180+ph_cm
let fucm_khz = fu_cm/1000
echo "fu_cm_khz = $&fucm_khz"
echo "pm_cm = $&pmcm"

alter vinject_p ac = 0.5
alter vinject_n ac = 0.5
alter vinject_cm ac = 0
alterparam phase = 0
reset
ac dec 40 10 1e9
let t = -(v(fb_net_p)-v(fb_net_n))/(v(fbp)-v(fbn))
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac fu_2 when tdb=0
meas ac ph_2 find tph at=fu_2
let pm2 = 180+ph_2
let fu2_khz = fu_2/1000
echo "fu_phase2_khz = $&fu2_khz"
echo "pm_phase2 = $&pm2"
let pm = $pm_first
if pm2 < pm
  let pm = pm2
end
echo "pm_deg = $&pm"
.endc
.end
