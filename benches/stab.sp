novrip stability bench: differential main loop broken at Gm2's inputs, choppers held in either phase, ripple loop held
* The blocks are placed as in novrip, with the loop opened between the feedback network and Gm2.
.param phase1=1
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

* novrip's blocks, Gm2 fed from the break
xclk ph1 ph2 c1 c1b c2 c2b d db vdd 0 clock_driver
xbias nbias_gm nbias_fc nbias_cmfb ncas pcas pbias_out nbias_rrl bias_ok vdd 0 bias
xgm1 inp inn fp fn c1 c1b c2 c2b nbias_gm vdd 0 transconductor
xgm2 fbp_gate fbn_gate fn fp c1 c1b c2 c2b nbias_gm vdd 0 transconductor
xfc fp fn op on d db ctl pcas ncas nbias_fc vdd 0 folded_cascode
xout op on outp outn pbias_out vdd 0 output_stage
xcmfb cm ctl nbias_cmfb vdd 0 common_mode_feedback
xrrl outp outn fp fn d db 0 bias_ok nbias_rrl vdd 0 ripple_loop
xfb outp outn fbp fbn cm 0 feedback_network
xdac fbp fbn 0 0 0 0 0 0 0 0 0 0 vdd 0 offset_dac

* loop break: closed at DC, open above a millihertz
lbreakp fbp fbp_gate 1e9
lbreakn fbn fbn_gate 1e9
cinjp fbp_gate injp 1e3
cinjn fbn_gate injn 1e3
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
let loop = -(v(fbp) - v(fbn)) / (v(fbp_gate) - v(fbn_gate))
let re = real(loop)
let im = imag(loop)
wrdata phase1.txt re im
alterparam phase1=0
reset
ac dec 20 10 100meg
let loop = -(v(fbp) - v(fbn)) / (v(fbp_gate) - v(fbn_gate))
let re = real(loop)
let im = imag(loop)
wrdata phase2.txt re im
.endc
.end
