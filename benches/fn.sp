novrip function bench: full-scale 1 kHz bridge signal through the whole circuit after power-up
* the schedule below is read by measure/function.py
.param tramp=10u
.param t_signal=0.5m t_measure=1.0m t_stop=2.0m
.param amplitude=10m
* KLU solves this circuit in about three quarters of Sparse 1.3's time, to the same figures on the chop bench at tt
.options klu
.include netlist/novrip.spice
.include benches/bridge_load.inc
.include benches/clocks.inc

* supply and the bridge's own source, both ramped
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbridge br 0 pwl(0 0 {tramp} {vdd})

* half the full-scale signal in series with each arm
vsigp inp bp sin(0 {amplitude/2} 1k {t_signal})
vsign bn inn sin(0 {amplitude/2} 1k {t_signal})

* ripple loop on, DAC off
xdut vdd 0 inp inn outp outn ph1 ph2 vdd 0 0 0 0 0 0 0 0 0 0 novrip

.control
set wr_singlescale
set wr_vecnames
* full precision, so that time steps under 0.1 ps stay apart
set numdgt=15
save v(outp) v(outn) v(inp) v(inn) v(bp) v(bn)
tran 20n 2.0m 0 100n
let vod = v(outp) - v(outn)
let vsig = v(inp) - v(bp) + v(bn) - v(inn)
wrdata fn.txt vod vsig
.endc
.end
