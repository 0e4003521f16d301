* novrip bench fixture: chopping phases

* 50 kHz, 5 ns edges, gap between the phases' mid-points, swinging to the ramping supply through 1 kOhm
.param gap=50n
vph1 ph1u 0 pulse(0 1 0 5n 5n {10u-gap-5n} 20u)
vph2 ph2u 0 pulse(0 1 10u 5n 5n {10u-gap-5n} 20u)
bph1 ph1s 0 v=v(ph1u)*v(vdd)
bph2 ph2s 0 v=v(ph2u)*v(vdd)
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
