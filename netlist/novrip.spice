* novrip top level

* Open-loop wiring of the whole circuit. Gm2's gate inputs (gm2_inp, gm2_inn) and the
* CMFB's input (cmfb_in) are ports of their own, so the stability and loop benches can
* break the main and common-mode loops where the feedback network drives them.
.subckt novrip_core vdd vss inp inn outp outn ph1 ph2 rrl_en dac_en dac_sign
+ dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_gain1 dac_gain0
+ fbp fbn cm gm2_inp gm2_inn cmfb_in

* clocks and bias
xclk ph1 ph2 c1 c2 d db vdd vss clock_driver
xbias nbias_gm nbias_fc nbias_cmfb ncas pcas pbias_out nbias_rrl bias_ok vdd vss bias

* first stage
xgm1 inp inn fp fn c1 c2 nbias_gm vss transconductor
xgm2 gm2_inp gm2_inn fn fp c1 c2 nbias_gm vss transconductor
xfc fp fn op on d db ctl pcas ncas nbias_fc vdd vss folded_cascode

* output stage and common mode
xout op on outp outn pbias_out vdd vss output_stage
xcmfb cmfb_in ctl nbias_cmfb vdd vss common_mode_feedback

* ripple reduction loop
xrrl outp outn fp fn d db rrl_en bias_ok nbias_rrl vdd vss ripple_loop

* feedback and bridge-offset DAC
xfb outp outn fbp fbn cm vss feedback_network
xdac fbp fbn dac_en dac_sign dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
+ dac_gain1 dac_gain0 vdd vss offset_dac
.ends novrip_core

* the loops closed
.subckt novrip vdd vss inp inn outp outn ph1 ph2 rrl_en dac_en dac_sign
+ dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_gain1 dac_gain0
xcore vdd vss inp inn outp outn ph1 ph2 rrl_en dac_en dac_sign
+ dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_gain1 dac_gain0
+ fbp fbn cm fbp fbn cm novrip_core
.ends novrip
