novrip chop bench: power-up with the bridge balanced, ripple loop on, then a slow 5 mV bridge step
* the schedule below is read by measure/chop.py
.param tramp=10u
.param t_final=1.2m t_step=1.4m t_step_end=1.45m t_gain=1.5m t_stop=1.6m
* The offset and ripple window, 1.2 to 1.4 ms, is where the ripple loop has settled: over
* 1.2 to 1.3 ms alone the ripple at tt sample 1 read 11% lower. The gain needs only whole
* periods on either side of the step, five after it.
.param vstep=5m
* KLU solves this circuit in about three quarters of Sparse 1.3's time, to the same figures on the chop bench at tt
.options klu
.include netlist/novrip.spice
.include benches/bridge_load.inc
.include benches/clocks.inc

* supply and the bridge's own source, both ramped
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbridge br 0 pwl(0 0 {tramp} {vdd})

* half the bridge step in series with each arm
vsigp inp bp pwl(0 0 {t_step} 0 {t_step_end} {vstep/2})
vsign bn inn pwl(0 0 {t_step} 0 {t_step_end} {vstep/2})

* ripple loop on, DAC off
xdut vdd 0 inp inn outp outn ph1 ph2 vdd 0 0 0 0 0 0 0 0 0 0 novrip

* The chopping edges set most time steps. Up to 500 ns between them moved the ripple at tt,
* samples 1 and 2, by at most 0.2% against 100 ns, for 40% fewer time points.
.tran 20n {t_stop} 0 500n

.control
set wr_singlescale
set wr_vecnames
* full precision, so that time steps under 0.1 ps stay apart
set numdgt=15
save v(outp) v(outn) v(inp) v(inn)
run
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vcm = (v(outp) + v(outn)) / 2
wrdata chop.txt vod vid vcm
.endc
.end
