novrip PSRR bench: offset before and after a slow 100 mV supply step toward mid-range, then a bridge step for the gain
* the schedule below is read by measure/psrr.py
.param tramp=10u
.param t_quiet=0.8m t_before=1.0m t_sup=1.0m t_sup_end=1.05m t_after=1.2m
.param t_step=1.4m t_step_end=1.45m t_gain=1.5m t_stop=1.6m
* The supply steps as the window before it ends, and the window after it starts 0.15 ms
* later; the gain needs only whole periods on either side of the bridge step, five after it.
.param vstep=5m
* toward the middle of the 1.6 to 2.0 V range, so the step stays inside it at every corner
.param dvdd={vdd > 1.85 ? -0.1 : 0.1}
* KLU solves this circuit in about three quarters of Sparse 1.3's time, to the same figures on the chop bench at tt
.options klu
.include netlist/novrip.spice
.include benches/bridge_load.inc
.include benches/clocks.inc

* one supply for the amplifier and the bridge, stepped after settling
vdd vdd 0 pwl(0 0 {tramp} {vdd} {t_sup} {vdd} {t_sup_end} {vdd+dvdd})
vbridge br vdd 0

* half the bridge step in series with each arm
vsigp inp bp pwl(0 0 {t_step} 0 {t_step_end} {vstep/2})
vsign bn inn pwl(0 0 {t_step} 0 {t_step_end} {vstep/2})

* ripple loop on, DAC off
xdut vdd 0 inp inn outp outn ph1 ph2 vdd 0 0 0 0 0 0 0 0 0 0 novrip

* time steps as on the chop bench: up to 500 ns between the chopping edges
.tran 20n {t_stop} 0 500n

.control
set wr_singlescale
set wr_vecnames
* full precision, so that time steps under 0.1 ps stay apart
set numdgt=15
save v(outp) v(outn) v(inp) v(inn) v(vdd)
run
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let supply = v(vdd)
wrdata psrr.txt vod vid supply
.endc
.end
