ripple loop open-loop response to a triangle

vdd vdd 0 {vdd}
vd d 0 pulse(0 {vdd} 0 5n 5n 9.97u 20u)
vdb db 0 pulse({vdd} 0 0 5n 5n 9.97u 20u)

* triangle in the phase of an excess current into fp: falls while d is high
vtri tri 0 pwl(0 1 10u -1 20u 1) r=0
vamp amp 0 pwl(0 2.5m 300u 2.5m 301u 25m)
bop outp 0 v={vdd/2} + v(tri)*v(amp)/2
bon outn 0 v={vdd/2} - v(tri)*v(amp)/2

* running
ib1 vdd nb1 2u
vfp1 fp1 0 {vdd-0.5}
vfn1 fn1 0 {vdd-0.5}
xrun outp outn fp1 fn1 d db vdd vdd nb1 vdd 0 ripple_loop

* rrl_en low
ib2 vdd nb2 2u
vfp2 fp2 0 {vdd-0.5}
vfn2 fn2 0 {vdd-0.5}
xoff outp outn fp2 fn2 d db 0 vdd nb2 vdd 0 ripple_loop

* bias_ok low
ib3 vdd nb3 2u
vfp3 fp3 0 {vdd-0.5}
vfn3 fn3 0 {vdd-0.5}
xnok outp outn fp3 fn3 d db vdd 0 nb3 vdd 0 ripple_loop

.control
save v(xrun.int_p) v(xrun.int_n) i(vfp1) i(vfn1) i(vfp2) i(vfn2) i(vfp3) i(vfn3)
tran 20n 2.5m 0 50n
* differential current drawn from fp minus that from fn
let i1 = i(vfn1) - i(vfp1)
let i2 = i(vfn2) - i(vfp2)
let i3 = i(vfn3) - i(vfp3)
meas tran i1a avg i1 from=80u to=100u
meas tran i1b avg i1 from=280u to=300u
let rate = (i1b - i1a)/200u
let rate_na_per_us = rate*1e-6/1e-9
echo "gm5_rate_na_per_us = $&rate_na_per_us"
let dir = rate/abs(rate)
echo "gm5_draws_more_from_fp = $&dir"
* gm5 from the rate, which is 2*(Cs/Cint)*gm5*f times the 5 mV peak-to-peak triangle
let gm5_us = rate/(2*0.097*50k*5m)*1e6
echo "gm5_us = $&gm5_us"
meas tran i1end avg i1 from=2.4m to=2.5m
let iend_ua = i1end*1e6
echo "gm5_full_scale_ua = $&iend_ua"
meas tran i2max max i2 from=20u to=2.5m
meas tran i2min min i2 from=20u to=2.5m
let i2ext = max(abs(i2max), abs(i2min))*1e9
echo "gm5_rrl_en_low_peak_na = $&i2ext"
meas tran i2avg avg i2 from=2.4m to=2.5m
let i2avgna = i2avg*1e9
echo "gm5_rrl_en_low_na = $&i2avgna"
meas tran i3max max i3 from=20u to=2.5m
meas tran i3min min i3 from=20u to=2.5m
let i3ext = max(abs(i3max), abs(i3min))*1e9
echo "gm5_bias_ok_low_peak_na = $&i3ext"
meas tran i3avg avg i3 from=2.4m to=2.5m
let i3avgna = i3avg*1e9
echo "gm5_bias_ok_low_na = $&i3avgna"
meas tran vi1 avg v(xrun.int_p) from=2.4m to=2.5m
meas tran vi2 avg v(xrun.int_n) from=2.4m to=2.5m
echo "int_out_end_v = $&vi1 $&vi2"
.endc
.end
