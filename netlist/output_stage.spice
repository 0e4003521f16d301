* class-A Miller output stage
.subckt output_stage op on outp outn pbias vdd vss

* drivers
xdriver_p outp op vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ LVT so that O sits near 0.6 V at 35 uA
xdriver_n outn on vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* loads
xload_p outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=15 ad=17.4 as=17.4 pd=128.7 ps=128.7 $ 7.5 times the bias diode, at least 25 uA at slow_cold
xload_n outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=15 ad=17.4 as=17.4 pd=128.7 ps=128.7

* compensation
xnull_p op miller_p vss sky130_fd_pr__res_high_po w=1 l=6 $ nulling resistor, moves the right-half-plane zero out
xnull_n on miller_n vss sky130_fd_pr__res_high_po w=1 l=6
xmiller_p miller_p outp sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF
xmiller_n miller_n outn sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire loads
cw_op op vss 20f
cw_on on vss 20f
cw_miller_p miller_p vss 20f
cw_miller_n miller_n vss 20f
.ends
