novrip model bench: one transconductor chopped by the clock driver, error charge of each non-overlap gap
* The pair's outputs are held at a folding node's voltage, so the error charge is the
* differential output charge around a gap less the offset current over the same window.
.param tramp=1u
.include netlist/novrip.spice
.include benches/clocks.inc

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbridge br 0 pwl(0 0 {tramp} {vdd})
rb1 br inp 5k
rb2 inp 0 5k
rb3 br inn 5k
rb4 inn 0 5k

xclk ph1 ph2 c1 c2 d db vdd 0 clock_driver
xbias nbias_gm nbias_fc nbias_cmfb ncas pcas pbias_out nbias_rrl bias_ok vdd 0 bias
xgm1 inp inn fp fn c1 c2 nbias_gm 0 transconductor
vfp fp 0 {vdd-0.6}
vfn fn 0 {vdd-0.6}

* gap 1 ends at 50 us, gap 2 at 60 us
.tran 2n 62u 0 5n
.meas tran q_phase integ par('i(vfp)-i(vfn)') from=42u to=48u
.meas tran q_gap1 integ par('i(vfp)-i(vfn)') from={50u-gap-20n} to={50u+20n}
.meas tran q_gap2 integ par('i(vfp)-i(vfn)') from={60u-gap-20n} to={60u+20n}
.meas tran gap_charge_1 param='q_gap1-q_phase/6u*(gap+40n)'
.meas tran gap_charge_2 param='q_gap2-q_phase/6u*(gap+40n)'
.end
