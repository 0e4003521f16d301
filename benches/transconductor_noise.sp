transconductor noise bench: .noise of one transconductor, its chopper held in phase 1, into the folded cascode
.include netlist/bias.spice

vdd vdd 0 {vdd}
xbias nbias_gm nbias_fc nbias_cmfb ncas pcas pbias_out nbias_rrl bias_ok vdd 0 bias

* chopper held through 1 kOhm: c1 high, c2 low
vc1 c1s 0 {vdd}
vc2 c2s 0 0
rc1 c1s c1 1k
rc2 c2s c2 1k

* half the bridge on each input, noiseless as in the whole-circuit bench; the signal sits in one arm
vbridge mid 0 {vdd/2}
vsigp sigp mid dc 0 ac 1
rbridge_p sigp inp 2.5k noisy=0
rbridge_n mid inn 2.5k noisy=0

xdut inp inn fp fn c1 c2 nbias_gm 0 transconductor

* next stage: the folded cascode, its chopper held in phase 1, and its common-mode feedback,
* which sets the folding current as in the whole circuit; the outputs' midpoint is read noiselessly.
* In the whole circuit the output stage inverts op and on before the CMFB senses them. Without
* it the CMFB's loop is positive, and the operating point settles at a rail (at slow_cold,
* 125 C it fell to the state with no folding current). A noiseless inverted copy of the
* midpoint restores the whole circuit's sign.
.include netlist/folded_cascode.spice
.include netlist/common_mode_feedback.spice
xfc fp fn op on d db ctl pcas ncas nbias_fc vdd 0 folded_cascode
bcm_sense cm_sense 0 v = {vdd} - v(cm)
xcmfb cm_sense ctl nbias_cmfb vdd 0 common_mode_feedback
vd ds 0 {vdd}
vdb dbs 0 0
rd ds d 1k
rdb dbs db 1k
rcm_p op cm 100k noisy=0
rcm_n on cm 100k noisy=0

* The common-mode feedback has a second state with no folding current; start near the working one.
.nodeset v(op)={vdd/2} v(on)={vdd/2} v(cm)={vdd/2} v(ctl)={vdd-0.8}

* The other pair's half is sunk at each F node by a long, weak device, so that the cascodes carry
* their own current and the F nodes sit where they do in the whole circuit. Its noise counts against the row.
xshare_diode nbias_rrl nbias_rrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high overdrive, low gm
xshare_p fp nbias_rrl 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ five diodes, 10 uA
xshare_n fn nbias_rrl 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9

* KLU breaks .noise
.options sparse
.control
set wr_singlescale
set wr_vecnames
op
let fold_node_v = v(fp)
let output_cm_v = v(cm)
let fold_gate_v = v(ctl)
let fold_current_ua = abs(1e6 * @m.xfc.xfold_p.msky130_fd_pr__pfet_01v8_lvt[id])
let share_current_ua = abs(1e6 * @m.xshare_p.msky130_fd_pr__nfet_01v8[id])
print fold_node_v output_cm_v fold_gate_v fold_current_ua share_current_ua
noise v(op,on) vsigp lin 1 1k 1k 1
setplot noise1
wrdata noise_devices.txt all
.endc
.end
