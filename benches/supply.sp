novrip supply bench: current into the vdd pin alone, averaged over ten chopping periods after start-up
.param tramp=10u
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

.control
save i(vdd)
* time steps as on the chop bench: up to 500 ns between the chopping edges
tran 20n 0.5m 0 500n
meas tran idd avg i(vdd) from=0.3m to=0.5m
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
