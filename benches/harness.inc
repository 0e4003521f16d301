* novrip bench harness: bridge, clocks and load

* 5 kOhm bridge, off chip
rb1 br bp 5k
rb2 bp 0 5k
rb3 br bn 5k
rb4 bn 0 5k

* chopping phases, 50 kHz with 50 ns gaps, swinging to the ramping supply through 1 kOhm
vph1 ph1u 0 pulse(0 1 0 5n 5n 9.945u 20u)
vph2 ph2u 0 pulse(0 1 10u 5n 5n 9.945u 20u)
bph1 ph1s 0 v=v(ph1u)*v(vdd)
bph2 ph2s 0 v=v(ph2u)*v(vdd)
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k

* 100 kOhm and 10 pF load, 2 pF a side for the next stage
rload outp outn 100k
cload outp outn 10p
cnextp outp 0 2p
cnextn outn 0 2p
