core start-up from a ramped supply

* supplies
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbridge bridge 0 pwl(0 0 {tramp} {vdd})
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

* supply ramp replaces the DC supplies
.param tramp = 1u

* bench clocks swinging to the ramping supply, through 1 kOhm
vunit_c1 unit_c1 0 pulse(1 0 9.95u 5n 5n 10.04u 20u)
vunit_c2 unit_c2 0 pulse(0 1 10u 5n 5n 9.945u 20u)
bclock_c1 c1_source 0 v = v(vdd)*v(unit_c1)
bclock_c1b c1b_source 0 v = v(vdd)*(1-v(unit_c1))
bclock_c2 c2_source 0 v = v(vdd)*v(unit_c2)
bclock_c2b c2b_source 0 v = v(vdd)*(1-v(unit_c2))
bclock_d d_source 0 v = v(vdd)*v(unit_c1)
bclock_db db_source 0 v = v(vdd)*(1-v(unit_c1))
rclock_c1 c1_source c1 1k
rclock_c1b c1b_source c1b 1k
rclock_c2 c2_source c2 1k
rclock_c2b c2b_source c2b 1k
rclock_d d_source d 1k
rclock_db db_source db 1k

* cm seen through 2 us of filtering, so chopper edge glitches do not count as unsettled
rfilter cm_net cm_filtered 100k
cfilter cm_filtered 0 20p

.control
let vfinal = 0
let tstop = 0
foreach ramp 1e-6 1e-3
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 200e-6
  tran 20n $&tstop 0 100n uic
  let vfinal = v(vdd)[length(v(vdd))-1]
  let half = vfinal/2
  let t90 = 0.9*$ramp
  let ibias = i(vi_bias)
  let tfrom = tstop-20e-6
  meas tran ibias_final avg ibias from=$&tfrom to=$&tstop
  meas tran cm_final avg v(cm_filtered) from=$&tfrom to=$&tstop
  let cm_low = 0.95*cm_final
  let cm_high = 1.05*cm_final
  let bias_low = 0.95*ibias_final
  let bias_high = 1.05*ibias_final
  let t_cm_low = 0
  let t_cm_high = 0
  let t_bias_low = 0
  let t_bias_high = 0
  meas tran cm_peak max v(cm_filtered) from=0 to=$&tstop
  meas tran ibias_peak max ibias from=0 to=$&tstop
  meas tran t_cm_low when v(cm_filtered)=cm_low cross=last
  meas tran t_bias_low when ibias=bias_low cross=last
  if cm_peak > cm_high
    meas tran t_cm_high when v(cm_filtered)=cm_high cross=last
  end
  if ibias_peak > bias_high
    meas tran t_bias_high when ibias=bias_high cross=last
  end
  let ok_level = 0.5*vfinal
  meas tran t_ok when v(bias_ok)=ok_level cross=last
  let ok_us = t_ok*1e6
  meas tran ibias_at_ok find ibias at=$&t_ok
  let ok_fraction = ibias_at_ok/ibias_final
  echo "ramp $ramp: bias current at bias_ok is $&ok_fraction of final"
  let bias_us = t_bias_low*1e6
  echo "ramp $ramp: bias_ok rises at $&ok_us us, bias current within 5% at $&bias_us us"
  let t_settle = t_cm_low
  if t_cm_high > t_settle
    let t_settle = t_cm_high
  end
  if t_bias_low > t_settle
    let t_settle = t_bias_low
  end
  if t_bias_high > t_settle
    let t_settle = t_bias_high
  end
  let start_us = (t_settle-t90)*1e6
  if start_us < 0
    let start_us = 0
  end
  let ibias_ua = ibias_final*1e6
  meas tran ok_final find v(bias_ok) at=$&tstop
  echo "ramp $ramp: cm_final = $&cm_final half = $&half ibias_ua = $&ibias_ua bias_ok = $&ok_final"
  echo "start_us_$ramp = $&start_us"
end
.endc
.end
