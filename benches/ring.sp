novrip ring bench: whole circuit powered up on a 1 us ramp with the chopping phases held, for the bias core's ring at the folding node
.param tramp=1u
.options klu
.include netlist/novrip.spice
.include benches/bridge_load.inc

* supply and the bridge's own source, both ramped
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbridge br 0 pwl(0 0 {tramp} {vdd})
vsigp inp bp 0
vsign bn inn 0

* Phases held, phase 1 on, so that no chopping edge reaches fp and what moves there after
* start-up is the bias ring alone.
bph1 ph1 0 v=v(vdd)
vph2 ph2 0 0

* ripple loop held, DAC off
xdut vdd 0 inp inn outp outn ph1 ph2 0 0 0 0 0 0 0 0 0 0 0 novrip

.tran 2n 40u 0 2n
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save i(vdd) v(xdut.xcore.fp)
run
let idd = -i(vdd)
let fp = v(xdut.xcore.fp)
wrdata ring.txt idd fp
.endc
.end
