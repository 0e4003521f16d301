novrip drift bench: 10 ms with the bridge balanced and the ripple loop on, offset read each millisecond, then a bridge step for the gain
* the schedule below is read by measure/drift.py
.param tramp=10u
.param t_step=10.0m t_step_end=10.1m t_gain=10.2m t_stop=10.4m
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

.control
set wr_singlescale
set wr_vecnames
* full precision, so that time steps under 0.1 ps stay apart
set numdgt=15
save v(outp) v(outn) v(inp) v(inn)
tran 20n 10.4m 0 100n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata drift.txt vod vid
.endc
.end
