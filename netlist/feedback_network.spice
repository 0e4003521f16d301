* feedback divider from res_high_po units
.subckt feedback_network_r2 top bottom vss
xunit1 top n1 vss sky130_fd_pr__res_high_po w=2 l=54 $ unit of about 9 kOhm, w = 2 um for 0.2% mismatch a unit
xunit2 n1 n2 vss sky130_fd_pr__res_high_po w=2 l=54
xunit3 n2 n3 vss sky130_fd_pr__res_high_po w=2 l=54
xunit4 n3 n4 vss sky130_fd_pr__res_high_po w=2 l=54
xunit5 n4 n5 vss sky130_fd_pr__res_high_po w=2 l=54
xunit6 n5 n6 vss sky130_fd_pr__res_high_po w=2 l=54
xunit7 n6 n7 vss sky130_fd_pr__res_high_po w=2 l=54
xunit8 n7 n8 vss sky130_fd_pr__res_high_po w=2 l=54
xunit9 n8 n9 vss sky130_fd_pr__res_high_po w=2 l=54
xunit10 n9 n10 vss sky130_fd_pr__res_high_po w=2 l=54
xunit11 n10 bottom vss sky130_fd_pr__res_high_po w=2 l=54
.ends

.subckt feedback_network_r1 top bottom vss

* eight units in parallel
xunit1 top bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit2 top bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit3 top bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit4 top bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit5 top bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit6 top bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit7 top bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit8 top bottom vss sky130_fd_pr__res_high_po w=2 l=54

* one unit in series with nineteen in parallel
xunit9 top branch vss sky130_fd_pr__res_high_po w=2 l=54
xunit10 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit11 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit12 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit13 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit14 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit15 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit16 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit17 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit18 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit19 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit20 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit21 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit22 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit23 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit24 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit25 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit26 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit27 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
xunit28 branch bottom vss sky130_fd_pr__res_high_po w=2 l=54
.ends

* The gain is 1 + R2/R1 + R2/Rdac. The offset DAC's ladder has an output
* resistance Rdac of 19.5 units, set by its length because its full scale needs it,
* so R1 is 8 units in parallel with a branch of 1 + 1/19 unit. 1/R1 + 1/Rdac is
* then 9.0013 per unit and the gain 100.014 by count. R1 || Rdac is about 1 kOhm a
* side, as the noise budget assumes, and 1% on Rdac moves the gain by only 0.006%.
.subckt feedback_network outp outn fbp fbn cm vss
xr2_p outp fbp vss feedback_network_r2
xr1_p fbp cm vss feedback_network_r1
xr1_n fbn cm vss feedback_network_r1
xr2_n outn fbn vss feedback_network_r2

* wire loads: fbp and fbn run to Gm2 and the DAC, cm to the CMFB
cw_fbp fbp vss 20f
cw_fbn fbn vss 20f
cw_cm cm vss 20f
.ends
