* common-mode feedback to the folding sources
.subckt common_mode_feedback cm ctl nbias vdd vss

* half-supply reference
xtop_0 vdd top_1 vss sky130_fd_pr__res_high_po w=0.35 l=96
xtop_1 top_1 top_2 vss sky130_fd_pr__res_high_po w=0.35 l=96
xtop_2 top_2 top_3 vss sky130_fd_pr__res_high_po w=0.35 l=96
xtop_3 top_3 top_4 vss sky130_fd_pr__res_high_po w=0.35 l=96
xtop_4 top_4 reference vss sky130_fd_pr__res_high_po w=0.35 l=96
xbottom_0 reference bottom_1 vss sky130_fd_pr__res_high_po w=0.35 l=96
xbottom_1 bottom_1 bottom_2 vss sky130_fd_pr__res_high_po w=0.35 l=96
xbottom_2 bottom_2 bottom_3 vss sky130_fd_pr__res_high_po w=0.35 l=96
xbottom_3 bottom_3 bottom_4 vss sky130_fd_pr__res_high_po w=0.35 l=96
xbottom_4 bottom_4 vss vss sky130_fd_pr__res_high_po w=0.35 l=96

* degenerated pair
* Only the sense side feeds the control diode. A low cm therefore takes the folding
* current to zero, and outputs that start at ground recover instead of latching.
xsense ctl cm source_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference mirror reference source_reference vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdegeneration source_sense source_reference vss sky130_fd_pr__res_high_po w=0.35 l=80 $ sets the common-mode loop's bandwidth
xtail_sense source_sense nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 4 uA
xtail_reference source_reference nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* loads
xcontrol_diode ctl ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the folding sources mirror it
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_reference reference vss 10f
cw_source_sense source_sense vss 10f
cw_source_reference source_reference vss 10f
cw_ctl ctl vss 10f
cw_mirror mirror vss 10f
.ends
