ripple loop integrator common-mode step

vdd vdd 0 {vdd}

* common-mode loop closed, 10 mV step on its reference
ib3 vdd nb3 2u
xb3 nb3 ref_in3 ref_out3 ncas3 pcas3 pload3 npseudo3 ppseudo3 vdd 0 ripple_loop_bias
xa3 sgp sgn sop son sop son nb3 ref_in3 ref_step ncas3 pcas3 pload3 npseudo3 ppseudo3 vdd 0 ripple_loop_ota
xci5 sop sgn sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xci6 son sgp sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcs5 sgp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcs6 sgn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vstep step 0 pwl(0 0 20u 0 20.01u 10m)
estep ref_step step ref_out3 0 1

* the block itself, so that the cell file is read
vdd9 vdd9 0 {vdd}
ib9 vdd9 nb9 2u
v9o o9 0 {vdd/2}
v9f f9 0 {vdd-0.5}
x9 o9 o9 f9 f9 vdd9 0 0 vdd9 nb9 vdd9 0 ripple_loop

.control
tran 5n 60u
let scm = (v(sop) + v(son))/2
meas tran s0 avg scm from=15u to=20u
meas tran s1 avg scm from=55u to=60u
meas tran smax max scm from=20u to=60u
let over = (smax - s1)/(s1 - s0)*100
echo "cm_step_overshoot_pct = $&over"
.endc
.end
