ripple loop closed around a model of the main amplifier

vdd vdd 0 {vdd}
vd d 0 pulse(0 {vdd} 0 5n 5n 9.97u 20u)
vdb db 0 pulse({vdd} 0 0 5n 5n 9.97u 20u)
ib vdd nb 2u
vfp fp 0 {vdd-0.5}
vfn fn 0 {vdd-0.5}
xdut outp outn fp fn d db vdd vdd nb vdd 0 ripple_loop

* main amplifier model
* The excess current into fp (1 uA offset less the loop's correction) is chopped by d and
* integrated on Cm. The resistor 1/(beta*gm2) across Cm is the closed main loop, which gives
* the shrink k = tanh(x)/x near 0.7 at 50 kHz.
.param cm = 10p
.param rmain = {1/(0.01*240u)}
bex 0 vdm i = -(2*v(d)/{vdd} - 1) * (1u + i(vfp) - i(vfn))
cmain vdm 0 {cm}
rmain vdm 0 {rmain}
bop outp 0 v = {vdd/2} + v(vdm)/2
bon outn 0 v = {vdd/2} - v(vdm)/2
.ic v(vdm)=0.348

.control
save v(vdm) i(vfp) i(vfn)
tran 20n 600u 0 50n
meas tran a0 pp v(vdm) from=0 to=20u
meas tran a1 pp v(vdm) from=40u to=60u
meas tran a2 pp v(vdm) from=120u to=140u
let tau_us = 80/ln(a1/a2)
let k = 0
while k < 30
  let t1 = k*20u
  let t2 = t1 + 20u
  meas tran ak pp v(vdm) from=$&t1 to=$&t2
  let akmv = ak*1000
  echo "period $&k pp_mv $&akmv"
  let k = k + 1
end
echo "rrl_tau_us = $&tau_us"
let a0mv = a0/2*1000
echo "triangle_start_peak_mv = $&a0mv"
meas tran aend pp v(vdm) from=580u to=600u
let resid = aend/2/100*1e6
echo "ripple_input_uv = $&resid"
let ic = i(vfn) - i(vfp)
meas tran icend avg ic from=580u to=600u
let icua = icend*1e6
echo "gm5_end_ua = $&icua"
.endc
.end
