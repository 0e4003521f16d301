novrip start-up bench: whole circuit with the clock running, supply ramp of tramp from 0 V
.param tramp=1m
* KLU solves this circuit in about three quarters of Sparse 1.3's time, to the same figures on the chop bench at tt
.options klu
.include netlist/novrip.spice
.include benches/bridge_load.inc
.include benches/clocks.inc

* supply and the bridge's own source, both ramped
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbridge br 0 pwl(0 0 {tramp} {vdd})
vsigp inp bp 0
vsign bn inn 0

* ripple loop on, DAC off
xdut vdd 0 inp inn outp outn ph1 ph2 vdd 0 0 0 0 0 0 0 0 0 0 novrip

* long enough for the ramp and 0.4 ms after it; time steps as on the chop bench, up to
* 500 ns between the chopping edges
.tran 20n {tramp+0.4m} 0 500n
.control
set wr_singlescale
set wr_vecnames
* full precision, so that time steps under 0.1 ps stay apart
set numdgt=15
save i(vdd) v(vdd) v(outp) v(outn) v(xdut.xcore.bias_ok) v(xdut.xcore.xbias.degenerate)
run
let idd = -i(vdd)
let vcm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
let bias_ok = v(xdut.xcore.bias_ok)
* the constant-gm core's degeneration drop is proportional to the bias current
let bias_sense = v(xdut.xcore.xbias.degenerate)
let supply = v(vdd)
wrdata startup.txt idd vcm vod bias_ok bias_sense supply
.endc
.end
