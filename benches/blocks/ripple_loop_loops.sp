ripple loop integrator local loops

vdd vdd 0 {vdd}

* differential loop, broken at the amplifier inputs by Tian's injection
ib1 vdd nb1 2u
xb1 nb1 ref_in1 ref_out1 ncas1 pcas1 pload1 npseudo1 ppseudo1 vdd 0 ripple_loop_bias
xa1 gp gn op on op on nb1 ref_in1 ref_out1 ncas1 pcas1 pload1 npseudo1 ppseudo1 vdd 0 ripple_loop_ota
xci1 op sn sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xci2 on sp sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcs1 sp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcs2 sn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vbp gp sp dc 0 ac 0.5
vbn sn gn dc 0 ac 0.5
ibp 0 gp dc 0 ac 0
ibn gn 0 dc 0 ac 0

* common-mode loop, broken at the CMFB sense inputs
ib2 vdd nb2 2u
xb2 nb2 ref_in2 ref_out2 ncas2 pcas2 pload2 npseudo2 ppseudo2 vdd 0 ripple_loop_bias
xa2 cgp cgn cop con csp csn nb2 ref_in2 ref_out2 ncas2 pcas2 pload2 npseudo2 ppseudo2 vdd 0 ripple_loop_ota
xci3 cop cgn sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xci4 con cgp sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcs3 cgp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcs4 cgn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
lsp cop csp 1e16
lsn con csn 1e16
ccp csp cinj 1
ccn csn cinj 1
vcinj cinj 0 dc 0 ac 1

* the block itself, so that the cell file is read
vdd9 vdd9 0 {vdd}
ib9 vdd9 nb9 2u
v9o o9 0 {vdd/2}
v9f f9 0 {vdd-0.5}
x9 o9 o9 f9 f9 vdd9 0 0 vdd9 nb9 vdd9 0 ripple_loop

.control
ac dec 20 1 100meg
let vr1 = v(gp) - v(gn)
let tcm = -(v(cop) + v(con))/2/v(cinj)
let tcmdb = vdb(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac fcm when tcmdb=0 fall=1
meas ac phcm find tcmph when tcmdb=0 fall=1
* margin is the angle between the loop gain at crossover and the -1 point
let wcm = phcm - 360*floor(phcm/360)
let pmcm = abs(wcm - 180)
echo "cm_loop_ugf_hz = $&fcm"
echo "cm_loop_pm_deg = $&pmcm"
meas ac tcm0 find tcmdb at=10
echo "cm_loop_gain_10hz_db = $&tcm0"
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = 0.5
ac dec 20 1 100meg
let i2 = -ac2.i(vbp) - ac2.i(vbn)
let x = ac1.vr1 + i2
let tdm = -x/(1 + x)
let tdmdb = vdb(tdm)
let tdmph = 180/pi*cph(tdm)
meas ac fdm when tdmdb=0 fall=1
meas ac phdm find tdmph when tdmdb=0 fall=1
let wdm = phdm - 360*floor(phdm/360)
let pmdm = abs(wdm - 180)
echo "dm_loop_ugf_hz = $&fdm"
echo "dm_loop_pm_deg = $&pmdm"
meas ac tpk max tdmdb
echo "dm_loop_peak_db = $&tpk"
.endc
.end
