ripple loop operating point, integrator gain and offset

* block at rest, loop running, choppers held in phase 1
vdd vdd 0 {vdd}
ibias vdd nbias 2u
ven rrl_en 0 {vdd}
vok bias_ok 0 {vdd}
vd d 0 {vdd}
vdb db 0 0
vfp fp 0 {vdd-0.5}
vfn fn 0 {vdd-0.5}
vop outp 0 {vdd/2}
von outn 0 {vdd/2}
xdut outp outn fp fn d db rrl_en bias_ok nbias vdd 0 ripple_loop

* amplifier as a differential follower for its offset
vdd2 vdd2 0 {vdd}
ibias2 vdd2 nbias2 2u
xbias2 nbias2 ref_in2 ref_out2 ncas2 pcas2 pload2 npseudo2 ppseudo2 vdd2 0 ripple_loop_bias
xfol bn bp bp bn bp bn nbias2 ref_in2 ref_out2 ncas2 pcas2 pload2 npseudo2 ppseudo2 vdd2 0 ripple_loop_ota

* amplifier with its loop closed for dc only, for the open-loop gain
vdd3 vdd3 0 {vdd}
ibias3 vdd3 nbias3 2u
xbias3 nbias3 ref_in3 ref_out3 ncas3 pcas3 pload3 npseudo3 ppseudo3 vdd3 0 ripple_loop_bias
xamp ap an cp cn cp cn nbias3 ref_in3 ref_out3 ncas3 pcas3 pload3 npseudo3 ppseudo3 vdd3 0 ripple_loop_ota
lfbp cp an 1e12
lfbn cn ap 1e12
cinp ap sp 1
cinn an sn 1
vinp sp 0 dc 0 ac 0.5
vinn sn 0 dc 0 ac -0.5

* input common-mode path at its own bias, both inputs together
vdd4 vdd4 0 {vdd}
ibias4 vdd4 nbias4 2u
xbias4 nbias4 ref_in4 ref_out4 ncas4 pcas4 pload4 npseudo4 ppseudo4 vdd4 0 ripple_loop_bias
xcmp ix ix dp dn dp dn nbias4 ref_in4 ref_out4 ncas4 pcas4 pload4 npseudo4 ppseudo4 vdd4 0 ripple_loop_ota
eix iy 0 ref_in4 0 1
vix ix iy dc 0 ac 1

.control
op
let isup = -i(vdd) - 2u
echo "supply_ua = $&isup"
print v(xdut.ref_in) v(xdut.ref_out) v(xdut.ncas) v(xdut.pcas) v(xdut.pload) v(xdut.npseudo) v(xdut.ppseudo) v(nbias)
print v(xdut.sum_p) v(xdut.sum_n) v(xdut.int_p) v(xdut.int_n) v(xdut.xota.tail) v(xdut.xota.drain_p) v(xdut.xota.load_p) v(xdut.xota.cm_gate) v(xdut.gm5_p) v(xdut.gm5_n)
let i5cm = -(i(vfp) + i(vfn))/2
echo "gm5_cm_sink_ua = $&i5cm"
let vos = (v(bp) - v(bn))*1000
echo "int_offset_mv = $&vos"
ac dec 10 0.1 100e6
let vout = v(cp) - v(cn)
let vin = v(ap) - v(an)
let again = vout/vin
meas ac a0 find vdb(again) at=1
echo "int_gain_db = $&a0"
* input common-mode path, from the in-phase current into both inputs at 1 Hz
let yin = -i(vix)
let yre = real(yin)
meas ac gin find yre at=1
let rcm = 2/gin/1e6
echo "cm_path_mohm = $&rcm"
.endc
.end
