core operating point with held choppers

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
xgm2 fb_net_p fb_net_n fn fp c1 c1b c2 c2b nbias_gm vdd_gm2 0 transconductor
xfc fp fn op on d db ctl pcas ncas nbias_fc vdd_fc 0 folded_cascode
xout op on outp outn pbias_out vdd_out 0 output_stage
xcmfb cm_net ctl nbias_cmfb vdd_cmfb 0 common_mode_feedback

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

.control
op

let i_bias = i(vi_bias)*1e6
let i_gm1 = i(vi_gm1)*1e6
let i_gm2 = i(vi_gm2)*1e6
let i_fc = i(vi_fc)*1e6
let i_out = i(vi_out)*1e6
let i_cmfb = i(vi_cmfb)*1e6
let i_core = i_bias+i_gm1+i_gm2+i_fc+i_out+i_cmfb

echo "i_bias_ua = $&i_bias"
echo "i_fc_ua = $&i_fc"
echo "i_out_ua = $&i_out"
echo "i_cmfb_ua = $&i_cmfb"
echo "i_gm1_ua = $&i_gm1"
echo "i_gm2_ua = $&i_gm2"
echo "i_core_ua = $&i_core"
let tail_gm1 = @m.xgm1.xtail.msky130_fd_pr__nfet_01v8[id]*1e6
let tail_gm2 = @m.xgm2.xtail.msky130_fd_pr__nfet_01v8[id]*1e6
let fold = -@m.xfc.xfold_p.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let branch = @m.xfc.xncas_a.msky130_fd_pr__nfet_01v8[id]*1e6
let driver = @m.xout.xdriver_p.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let cmfb_tail = @m.xcmfb.xtail_sense.msky130_fd_pr__nfet_01v8[id]*1e6
let rrl = @m.xrrl_diode.msky130_fd_pr__nfet_01v8[id]*1e6
echo "tail_gm1_ua = $&tail_gm1"
echo "tail_gm2_ua = $&tail_gm2"
echo "fold_ua = $&fold"
echo "branch_ua = $&branch"
echo "driver_ua = $&driver"
echo "cmfb_tail_ua = $&cmfb_tail"
echo "nbias_rrl_ua = $&rrl"
let vf = v(fp)
let vo = v(op)
let vout = (v(outp)+v(outn))/2
let vcm = v(cm_net)
let vctl = v(ctl)
let vtail = v(xgm1.tail)
let vpcas = v(pcas)
let vncas = v(ncas)
let vpb = v(pbias_out)
let vlow = v(xfc.sink_a)
let vok = v(bias_ok)
echo "v_fp = $&vf"
echo "v_op = $&vo"
echo "v_out_cm = $&vout"
echo "v_cm = $&vcm"
echo "v_ctl = $&vctl"
echo "v_tail = $&vtail"
echo "v_pcas = $&vpcas"
echo "v_ncas = $&vncas"
echo "v_pbias_out = $&vpb"
echo "v_sink = $&vlow"
echo "v_bias_ok = $&vok"
let vdsat_tail = @m.xgm1.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let vgs_pair = v(xgm1.gate_a)-v(xgm1.tail)
let vdsat_fold = @m.xfc.xfold_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_pair = @m.xgm2.xpair_a.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gm_out = @m.xout.xdriver_p.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
echo "vdsat_tail = $&vdsat_tail"
echo "vgs_pair = $&vgs_pair"
echo "vdsat_fold = $&vdsat_fold"
echo "gm_pair_us = $&gm_pair"
echo "gm_driver_us = $&gm_out"
dc vsignal -1m 1m 1m
let vin = v(inp)-v(inn)
let vod = v(outp)-v(outn)
let gain = (vod[2]-vod[0])/(vin[2]-vin[0])
let offset_out = vod[1]*1000
echo "dc_gain = $&gain"
echo "v_out_diff_mv = $&offset_out"

* output offset in each held phase, for the chopped residual
* the same mismatch draw in both phases, so the sources are altered rather than reset
op
let vod_first = v(outp)-v(outn)
set vod_first_value = "$&vod_first"
let vdd_value = v(vdd)
alter vc1 dc = 0
alter vc1b dc = $&vdd_value
alter vc2 dc = $&vdd_value
alter vc2b dc = 0
alter vd dc = 0
alter vdb dc = $&vdd_value
op
let vod_second = v(outp)-v(outn)
let vod_first = $vod_first_value
let held_offset_uv = (vod_first-vod_second)/2/100*1e6
let unchopped_uv = (vod_first+vod_second)/2/100*1e6
echo "held_offset_uv = $&held_offset_uv"
echo "unchopped_offset_uv = $&unchopped_uv"
.endc
.end
