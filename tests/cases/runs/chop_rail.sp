novrip recorded run: chop bench started with the ripple-loop integrator output at its rails
* the schedule below is read by measure/chop.py
.param tramp=10u
.param t_final=1.2m t_step=1.4m t_step_end=1.5m t_gain=1.6m t_stop=2.0m
.param vstep=5m
.options klu
.include netlist/novrip.spice
.include benches/bridge_load.inc
.include benches/clocks.inc

* supply already up: the operating point has bias_ok and rrl_en high, so the loop runs from t = 0
vdd vdd 0 {vdd}
vbridge br 0 {vdd}

* integrator output forced to its rails at t = 0
.ic v(xdut.xcore.xrrl.int_n)={vdd} v(xdut.xcore.xrrl.int_p)=0

* half the bridge step in series with each arm
vsigp inp bp pwl(0 0 {t_step} 0 {t_step_end} {vstep/2})
vsign bn inn pwl(0 0 {t_step} 0 {t_step_end} {vstep/2})

* ripple loop on, DAC off
xdut vdd 0 inp inn outp outn ph1 ph2 vdd 0 0 0 0 0 0 0 0 0 0 novrip

.control
set wr_singlescale
set wr_vecnames
* full precision, so that time steps under 0.1 ps stay apart
set numdgt=15
save v(outp) v(outn) v(inp) v(inn) v(xdut.xcore.xrrl.sum_p) v(xdut.xcore.xrrl.sum_n) v(xdut.xcore.xrrl.int_p) v(xdut.xcore.xrrl.int_n)
tran 20n 2.0m 0 100n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vcm = (v(outp) + v(outn)) / 2
wrdata chop.txt vod vid vcm
* summing-node common mode and integrator output over the start
let sum_cm = (v(xdut.xcore.xrrl.sum_p) + v(xdut.xcore.xrrl.sum_n)) / 2
let int_dm = v(xdut.xcore.xrrl.int_p) - v(xdut.xcore.xrrl.int_n)
meas tran sum_cm_0 find sum_cm at=0
meas tran sum_cm_10u find sum_cm at=10u
meas tran sum_cm_100u find sum_cm at=100u
meas tran sum_cm_1m find sum_cm at=1m
meas tran int_dm_0 find int_dm at=0
meas tran int_dm_1m find int_dm at=1m
.endc
.end
