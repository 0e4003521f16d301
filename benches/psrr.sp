novrip PSRR bench: offset before and after a slow 100 mV supply step, bridge excited from the supply
.param tramp=10u
.param t_sup=1.0m t_sup_end=1.05m dvdd=0.1
.include netlist/novrip.spice
.include benches/bridge_load.inc
.include benches/clocks.inc

* one supply for the amplifier and the bridge, stepped after settling
vdd vdd 0 pwl(0 0 {tramp} {vdd} {t_sup} {vdd} {t_sup_end} {vdd+dvdd})
vbridge br vdd 0
vsigp inp bp 0
vsign bn inn 0

* ripple loop on, DAC off
xdut vdd 0 inp inn outp outn ph1 ph2 vdd 0 0 0 0 0 0 0 0 0 0 novrip

.control
save v(outp) v(outn)
tran 20n 1.4m 0 100n
let vod = v(outp) - v(outn)
meas tran before avg vod from=0.8m to=1.0m
meas tran after avg vod from=1.2m to=1.4m
* referred to the input by the nominal gain of 100
let shift = abs(after - before) / 100
let psrr_db = 20 * log10(0.1 / shift)
echo "psrr_db = $&psrr_db"
let shift_uv = shift * 1e6
echo "offset_shift_uv = $&shift_uv"
.endc
.end
