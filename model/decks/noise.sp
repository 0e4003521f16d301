novrip model bench: .noise at 1 kHz at the noise row's temperature, choppers held in phase 1, then Gm1 and Gm2 into O
.include netlist/novrip.spice
.include benches/bridge_load.inc

vdd vdd 0 {vdd}
vbridge br 0 {vdd}

* phases held through 1 kOhm
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k

* the whole input signal in one arm, as in the noise bench
vsigp inp bp dc 0 ac 1
vsign bn inn 0

* ripple loop held, DAC off, main loop closed through sources that drive Gm2
xdut vdd 0 inp inn outp outn ph1 ph2 0 0 0 0 0 0 0 0 0 0 0 fbp fbn cm gm2_p gm2_n cm novrip_core
vgm2_p gm2_p fbp dc 0 ac 0
vgm2_n gm2_n fbn dc 0

* O to AC ground when altered to 1 F, as in the held deck
cshort_p xdut.op short_p 1e-18
cshort_n xdut.on short_n 1e-18
vshort_p short_p 0 dc 0
vshort_n short_n 0 dc 0

* KLU breaks .noise
.options sparse
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(outp,outn) vsigp lin 1 1k 1k 1
setplot noise1
wrdata noise_devices.txt all
alter cshort_p = 1
alter cshort_n = 1
ac dec 1 10 1k
let gm1 = mag(i(vshort_p) - i(vshort_n)) / mag(v(inp) - v(inn))
wrdata noise_gm1.txt gm1
alter @vsigp[acmag] = 0
alter @vgm2_p[acmag] = 1
ac dec 1 10 1k
let gm2 = mag(i(vshort_p) - i(vshort_n)) / mag(v(gm2_p) - v(gm2_n))
wrdata noise_gm2.txt gm2
.endc
.end
