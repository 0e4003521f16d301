* novrip top level
.subckt novrip vdd vss inp inn outp outn ph1 ph2 rrl_en dac_en dac_sign
+ dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_gain1 dac_gain0

* clocks and bias
xclk ph1 ph2 c1 c1b c2 c2b d db vdd vss clock_driver
xbias nbias_gm nbias_fc nbias_cmfb ncas pcas pbias_out nbias_rrl bias_ok vdd vss bias

* first stage
xgm1 inp inn fp fn c1 c1b c2 c2b nbias_gm vdd vss transconductor
xgm2 fbp fbn fn fp c1 c1b c2 c2b nbias_gm vdd vss transconductor
xfc fp fn op on d db ctl pcas ncas nbias_fc vdd vss folded_cascode

* output stage and common mode
xout op on outp outn pbias_out vdd vss output_stage
xcmfb cm ctl nbias_cmfb vdd vss common_mode_feedback

* ripple reduction loop
xrrl outp outn fp fn d db rrl_en bias_ok nbias_rrl vdd vss ripple_loop

* feedback and bridge-offset DAC
xfb outp outn fbp fbn cm vss feedback_network
xdac fbp fbn dac_en dac_sign dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
+ dac_gain1 dac_gain0 vdd vss offset_dac
.ends novrip
