novrip stability bench: differential main loop broken at Gm2's inputs, choppers held in either phase, ripple loop held
.param phase1=1
.include netlist/novrip.spice
.include benches/bridge_load.inc

vdd vdd 0 {vdd}
vbridge br 0 {vdd}
vsigp inp bp 0
vsign bn inn 0

* phases held through 1 kOhm
vph1 ph1s 0 {vdd*phase1}
vph2 ph2s 0 {vdd*(1-phase1)}
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k

* ripple loop held, DAC off, Gm2 fed from the break, common-mode loop closed
xdut vdd 0 inp inn outp outn ph1 ph2 0 0 0 0 0 0 0 0 0 0 0
+ fbp fbn cm fbp_gate fbn_gate cm novrip_core

* loop break: closed at DC, open above a millihertz
lbreakp fbp fbp_gate 1e9
lbreakn fbn fbn_gate 1e9
cinjp fbp_gate injp 1e3
cinjn fbn_gate injn 1e3
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
let loop = -(v(fbp) - v(fbn)) / (v(fbp_gate) - v(fbn_gate))
let re = real(loop)
let im = imag(loop)
wrdata phase1.txt re im
alterparam phase1=0
reset
ac dec 20 10 100meg
let loop = -(v(fbp) - v(fbn)) / (v(fbp_gate) - v(fbn_gate))
let re = real(loop)
let im = imag(loop)
wrdata phase2.txt re im
.endc
.end
