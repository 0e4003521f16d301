* common-mode feedback to the folding sources
.subckt common_mode_feedback cm ctl nbias vdd vss

* half-supply reference
* w = 0.7 um, twice the narrowest, halves the divider's mismatch (0.57 mV sigma at tt
* against 1.14 mV at w = 0.35 um); the length doubles with it to keep 0.5 MOhm a side.
xtop_0 vdd top_1 vss sky130_fd_pr__res_high_po w=0.7 l=192
xtop_1 top_1 top_2 vss sky130_fd_pr__res_high_po w=0.7 l=192
xtop_2 top_2 top_3 vss sky130_fd_pr__res_high_po w=0.7 l=192
xtop_3 top_3 top_4 vss sky130_fd_pr__res_high_po w=0.7 l=192
xtop_4 top_4 reference vss sky130_fd_pr__res_high_po w=0.7 l=192
xbottom_0 reference bottom_1 vss sky130_fd_pr__res_high_po w=0.7 l=192
xbottom_1 bottom_1 bottom_2 vss sky130_fd_pr__res_high_po w=0.7 l=192
xbottom_2 bottom_2 bottom_3 vss sky130_fd_pr__res_high_po w=0.7 l=192
xbottom_3 bottom_3 bottom_4 vss sky130_fd_pr__res_high_po w=0.7 l=192
xbottom_4 bottom_4 vss vss sky130_fd_pr__res_high_po w=0.7 l=192

* degenerated pair
* Only the sense side feeds the control diode. A low cm therefore takes the folding
* current to zero, and outputs that start at ground recover instead of latching.
xsense ctl cm source_sense vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ the input pairs' current density, so that its tail sits where theirs do
xreference mirror reference source_reference vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xdegeneration source_sense source_reference vss sky130_fd_pr__res_high_po w=0.35 l=110 $ sets the common-mode loop's bandwidth
xtail_sense source_sense nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 3 uA, a quarter below the control diode's share so that the slow path always adds
xtail_reference source_reference nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74

* slow integrating path
* The degenerated pair alone leaves the common mode off by the folding current's mismatch
* over its transconductance, so this path integrates the error away. A low cm turns it off too.
xslow_sense slow_mirror cm slow_tail vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 50 nA; this pair and its mirror set the common mode's mismatch, so both are large (1.2 mV sigma at cm against 3.3 mV at 2/8 and 1/8)
xslow_reference slow reference slow_tail vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xslow_tail slow_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.1 uA, sets the slew with the capacitor
xslow_mirror_diode slow_mirror slow_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its gate area adds a pole to the slow path, below the common-mode loop's crossover; that loop lost about 2.5 degrees of margin (loops bench)
xslow_mirror slow slow_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xslow_integrate slow vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, zero about a decade below the crossover
xslow_sink ctl slow slow_source vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA
xslow_degeneration slow_source vss vss sky130_fd_pr__res_high_po w=0.35 l=220 $ 200 kOhm, lowers the sink's gain

* loads
xcontrol_diode ctl ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ the folding sources mirror it
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* wire loads
cw_reference reference vss 10f
cw_source_sense source_sense vss 10f
cw_source_reference source_reference vss 10f
cw_ctl ctl vss 10f
cw_mirror mirror vss 10f
cw_slow_mirror slow_mirror vss 10f
cw_slow_tail slow_tail vss 10f
.ends
