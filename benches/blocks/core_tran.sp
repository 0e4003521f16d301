core transient with running choppers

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


* bench clocks through 1 kOhm, ph1 high from 0 to 9.95 us, ph2 from 10 to 19.95 us
vclock_c1 c1_source 0 pulse({vdd} 0 9.95u 5n 5n 10.04u 20u)
vclock_c1b c1b_source 0 pulse(0 {vdd} 9.95u 5n 5n 10.04u 20u)
vclock_c2 c2_source 0 pulse(0 {vdd} 10u 5n 5n 9.945u 20u)
vclock_c2b c2b_source 0 pulse({vdd} 0 10u 5n 5n 9.945u 20u)
vclock_d d_source 0 pulse({vdd} 0 9.95u 5n 5n 10.04u 20u)
vclock_db db_source 0 pulse(0 {vdd} 9.95u 5n 5n 10.04u 20u)
rclock_c1 c1_source c1 1k
rclock_c1b c1b_source c1b 1k
rclock_c2 c2_source c2 1k
rclock_c2b c2b_source c2b 1k
rclock_d d_source d 1k
rclock_db db_source db 1k

* offset current into fp, zero unless set
.param ioffset = 0
ioffset vdd fp {ioffset}

.control
alter vsignal pwl = [ 0 0 150u 0 155u 1m ]
tran 10n 300u 0 50n
let vod = v(outp)-v(outn)
let vin = v(inp)-v(inn)
meas tran od_before avg vod from=100u to=140u
meas tran od_after avg vod from=260u to=300u
meas tran in_before avg vin from=100u to=140u
meas tran in_after avg vin from=260u to=300u
let gain = (od_after-od_before)/(in_after-in_before)
let gain_db = db(gain)
let offset_uv = od_before/100*1e6
echo "input_offset_uv = $&offset_uv"
echo "tran_gain = $&gain"
echo "tran_gain_db = $&gain_db"
meas tran od_max max vod from=260u to=300u
meas tran od_min min vod from=260u to=300u
let triangle_mv = (od_max-od_min)/2*1000
echo "triangle_peak_mv = $&triangle_mv"
meas tran cm_avg avg v(cm_net) from=260u to=300u
echo "cm_avg = $&cm_avg"
meas tran cm_max max v(cm_net) from=260u to=300u
meas tran cm_min min v(cm_net) from=260u to=300u
let cm_spread_mv = (cm_max-cm_min)*1000
echo "cm_spread_mv = $&cm_spread_mv"
meas tran idd avg i(vsupply) from=260u to=300u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"

alterparam ioffset = 1.1u
reset
tran 10n 300u 0 50n
let vod = v(outp)-v(outn)
meas tran od_max max vod from=260u to=300u
meas tran od_min min vod from=260u to=300u
let triangle_mv = (od_max-od_min)/2*1000
echo "triangle_peak_mv_1u1 = $&triangle_mv"
meas tran od_average avg vod from=260u to=300u
let offset_1u1_uv = od_average/100*1e6
echo "input_offset_uv_1u1 = $&offset_1u1_uv"
.endc
.end
