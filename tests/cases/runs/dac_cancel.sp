novrip recorded run: +10 mV of bridge imbalance cancelled by the offset DAC at code 63
* the schedule below is read by measure/chop.py
.param tramp=10u
.param t_final=1.2m t_step=1.4m t_step_end=1.5m t_gain=1.6m t_stop=2.0m
.param vstep=5m
.options klu
.include netlist/novrip.spice
.include benches/bridge_load.inc
.include benches/clocks.inc

* supply and the bridge's own source, both ramped
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbridge br 0 pwl(0 0 {tramp} {vdd})

* +10 mV of imbalance, plus half the bridge step, in series with each arm
vsigp inp bp pwl(0 5m {t_step} 5m {t_step_end} {5m+vstep/2})
vsign bn inn pwl(0 5m {t_step} 5m {t_step_end} {5m+vstep/2})

* ripple loop on, DAC on: sign 0 subtracts, code 63, full scale 10 mV
xdut vdd 0 inp inn outp outn ph1 ph2 vdd vdd 0 vdd vdd vdd vdd vdd vdd 0 0 novrip

.control
set wr_singlescale
set wr_vecnames
* full precision, so that time steps under 0.1 ps stay apart
set numdgt=15
save v(outp) v(outn) v(inp) v(inn) v(bp) v(bn) v(xdut.fbp) v(xdut.fbn)
tran 20n 2.0m 0 100n
let vod = v(outp) - v(outn)
* the imbalance is left out of vid so the offset figure is the residual after cancellation
let vid = v(inp) - v(inn) - 10m
let vcm = (v(outp) + v(outn)) / 2
wrdata chop.txt vod vid vcm
meas tran out_cm avg vcm from=1.2m to=1.4m

* the input at the pins and at Gm2, before and after the step, to separate the residual's causes
let pins = v(inp) - v(inn)
let feedback = v(xdut.fbp) - v(xdut.fbn)
meas tran pins_final avg pins from=1.2m to=1.4m
meas tran feedback_final avg feedback from=1.2m to=1.4m
meas tran output_final avg vod from=1.2m to=1.4m
meas tran pins_step avg pins from=1.6m to=2.0m
meas tran feedback_step avg feedback from=1.6m to=2.0m
meas tran output_step avg vod from=1.6m to=2.0m
.endc
.end
