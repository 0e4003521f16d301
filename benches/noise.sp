novrip noise bench: .noise at 1 kHz of the whole circuit with the choppers held in phase 1 and the ripple loop held
.include netlist/novrip.spice
.include benches/bridge_load.inc

vdd vdd 0 {vdd}
vbridge br 0 {vdd}

* phases held through 1 kOhm
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k

* the whole input signal in one arm, so inoise is referred to the bridge's differential output
vsigp inp bp dc 0 ac 1
vsign bn inn 0

* ripple loop held, DAC off
xdut vdd 0 inp inn outp outn ph1 ph2 0 0 0 0 0 0 0 0 0 0 0 novrip

* KLU breaks .noise
.options sparse
.control
set wr_singlescale
set wr_vecnames
* one point at 1 kHz, with every device's terms
noise v(outp,outn) vsigp lin 1 1k 1k 1
setplot noise1
wrdata noise_devices.txt all

* spectrum for the datasheet, every device's terms at each point
noise v(outp,outn) vsigp dec 10 10 1meg 1
setplot noise2
wrdata noise_spectrum.txt all
.endc
.end
