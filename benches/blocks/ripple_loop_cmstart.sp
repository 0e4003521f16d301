ripple loop with its summing nodes started off their common mode

vdd vdd 0 {vdd}
vd d 0 pulse(0 {vdd} 0 5n 5n 9.97u 20u)
vdb db 0 pulse({vdd} 0 0 5n 5n 9.97u 20u)
vok ok 0 pwl(0 0 10u 0 10.1u {vdd})
.param rmain = {1/(0.01*240u)}

* started 0.3 V high, held until 10 us
ib1 vdd nb1 2u
vfp1 fp1 0 {vdd-0.5}
vfn1 fn1 0 {vdd-0.5}
xhighheld op1 on1 fp1 fn1 d db vdd ok nb1 vdd 0 ripple_loop
bex1 0 vdm1 i = -(2*v(d)/{vdd} - 1) * (1u + i(vfp1) - i(vfn1))
cmain1 vdm1 0 10p
rmain1 vdm1 0 {rmain}
bop1 op1 0 v = {vdd/2} + v(vdm1)/2
bon1 on1 0 v = {vdd/2} - v(vdm1)/2

* started 0.3 V low, held until 10 us
ib2 vdd nb2 2u
vfp2 fp2 0 {vdd-0.5}
vfn2 fn2 0 {vdd-0.5}
xlowheld op2 on2 fp2 fn2 d db vdd ok nb2 vdd 0 ripple_loop
bex2 0 vdm2 i = -(2*v(d)/{vdd} - 1) * (1u + i(vfp2) - i(vfn2))
cmain2 vdm2 0 10p
rmain2 vdm2 0 {rmain}
bop2 op2 0 v = {vdd/2} + v(vdm2)/2
bon2 on2 0 v = {vdd/2} - v(vdm2)/2

* started 0.3 V high, running from the start
ib3 vdd nb3 2u
vfp3 fp3 0 {vdd-0.5}
vfn3 fn3 0 {vdd-0.5}
xhighrun op3 on3 fp3 fn3 d db vdd vdd nb3 vdd 0 ripple_loop
bex3 0 vdm3 i = -(2*v(d)/{vdd} - 1) * (1u + i(vfp3) - i(vfn3))
cmain3 vdm3 0 10p
rmain3 vdm3 0 {rmain}
bop3 op3 0 v = {vdd/2} + v(vdm3)/2
bon3 on3 0 v = {vdd/2} - v(vdm3)/2

* started 0.3 V low, running from the start
ib4 vdd nb4 2u
vfp4 fp4 0 {vdd-0.5}
vfn4 fn4 0 {vdd-0.5}
xlowrun op4 on4 fp4 fn4 d db vdd vdd nb4 vdd 0 ripple_loop
bex4 0 vdm4 i = -(2*v(d)/{vdd} - 1) * (1u + i(vfp4) - i(vfn4))
cmain4 vdm4 0 10p
rmain4 vdm4 0 {rmain}
bop4 op4 0 v = {vdd/2} + v(vdm4)/2
bon4 on4 0 v = {vdd/2} - v(vdm4)/2

* the reference sits near 0.82 V at every corner
.ic v(vdm1)=0.348 v(vdm2)=0.348 v(vdm3)=0.348 v(vdm4)=0.348
.ic v(xhighheld.sum_p)=1.12 v(xhighheld.sum_n)=1.12 v(xlowheld.sum_p)=0.52 v(xlowheld.sum_n)=0.52
.ic v(xhighrun.sum_p)=1.12 v(xhighrun.sum_n)=1.12 v(xlowrun.sum_p)=0.52 v(xlowrun.sum_n)=0.52

.control
save v(vdm1) v(vdm2) v(vdm3) v(vdm4) v(xhighheld.sum_p) v(xhighheld.sum_n) v(xlowheld.sum_p) v(xlowheld.sum_n) v(xhighrun.sum_p) v(xhighrun.sum_n) v(xlowrun.sum_p) v(xlowrun.sum_n) v(xhighheld.ref_in) i(vfp1) i(vfn1) i(vfp2) i(vfn2) i(vfp3) i(vfn3) i(vfp4) i(vfn4)
tran 20n 800u 0 50n
let cm0 = (v(xhighheld.sum_p) + v(xhighheld.sum_n))/2 - v(xhighheld.ref_in)
meas tran c00 find cm0 at=1u
meas tran c01 find cm0 at=20u
meas tran c02 find cm0 at=100u
meas tran c03 find cm0 at=300u
meas tran c04 find cm0 at=800u
echo "highheld_sum_cm_v_1u_20u_100u_300u_800u = $&c00 $&c01 $&c02 $&c03 $&c04"
let cm1 = (v(xlowheld.sum_p) + v(xlowheld.sum_n))/2 - v(xhighheld.ref_in)
meas tran c10 find cm1 at=1u
meas tran c11 find cm1 at=20u
meas tran c12 find cm1 at=100u
meas tran c13 find cm1 at=300u
meas tran c14 find cm1 at=800u
echo "lowheld_sum_cm_v_1u_20u_100u_300u_800u = $&c10 $&c11 $&c12 $&c13 $&c14"
let cm2 = (v(xhighrun.sum_p) + v(xhighrun.sum_n))/2 - v(xhighheld.ref_in)
meas tran c20 find cm2 at=1u
meas tran c21 find cm2 at=20u
meas tran c22 find cm2 at=100u
meas tran c23 find cm2 at=300u
meas tran c24 find cm2 at=800u
echo "highrun_sum_cm_v_1u_20u_100u_300u_800u = $&c20 $&c21 $&c22 $&c23 $&c24"
let cm3 = (v(xlowrun.sum_p) + v(xlowrun.sum_n))/2 - v(xhighheld.ref_in)
meas tran c30 find cm3 at=1u
meas tran c31 find cm3 at=20u
meas tran c32 find cm3 at=100u
meas tran c33 find cm3 at=300u
meas tran c34 find cm3 at=800u
echo "lowrun_sum_cm_v_1u_20u_100u_300u_800u = $&c30 $&c31 $&c32 $&c33 $&c34"
let k = 0
while k < 40
  let t1 = k*20u
  let t2 = t1 + 20u
  meas tran a1 pp v(vdm1) from=$&t1 to=$&t2
  meas tran a2 pp v(vdm2) from=$&t1 to=$&t2
  meas tran a3 pp v(vdm3) from=$&t1 to=$&t2
  meas tran a4 pp v(vdm4) from=$&t1 to=$&t2
  let b1 = a1*1000
  let b2 = a2*1000
  let b3 = a3*1000
  let b4 = a4*1000
  echo "period $&k pp_mv $&b1 $&b2 $&b3 $&b4"
  let k = k + 1
end
* time to reach 0.2 mV peak-to-peak at the output, 1 uV at the input
foreach n 1 2 3 4
  meas tran e$n pp v(vdm$n) from=780u to=800u
end
let r1 = e1/2/100*1e6
let r2 = e2/2/100*1e6
let r3 = e3/2/100*1e6
let r4 = e4/2/100*1e6
echo "ripple_input_uv_high_held = $&r1"
echo "ripple_input_uv_low_held = $&r2"
echo "ripple_input_uv_high_running = $&r3"
echo "ripple_input_uv_low_running = $&r4"
.endc
.end
