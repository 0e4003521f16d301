* chopper phase buffers from kit transistors

* Every pfet is 0.18 um long. At 0.15 um it leaks about 0.2 uA per um at ff and
* 125 C, which alone would break the 2 uA budget.
.subckt clock_driver_inv a y vdd vss wn=0.5 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clock_driver_nand a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* One phase for the input choppers' nfets. Both chains are the same cell, so the gap
* between the bench's phases passes through unchanged.
.subckt clock_driver_phase in out vdd vss
xinput in inb vdd vss clock_driver_inv wn=0.5 wp=1
xout inb out vdd vss clock_driver_inv wn=1 wp=2 $ 110 fF of switch gates in about 1 ns
.ends

.subckt clock_driver ph1 ph2 c1 c2 d db vdd vss

* input chopper phases
xphase1 ph1 c1 vdd vss clock_driver_phase
xphase2 ph2 c2 vdd vss clock_driver_phase

* current chopper phase
xinput ph1 ph1b vdd vss clock_driver_inv wn=0.5 wp=1
xbuffer ph1b ph1_buffered vdd vss clock_driver_inv wn=0.5 wp=1

* Cross-coupled NANDs: the falling side starts only after the rising side has
* passed the NAND threshold, and both then go through the same buffers. d and
* db so cross just above mid-rail and are never both low.
xnand_d ph1b db_set d_set vdd vss clock_driver_nand
xnand_db ph1_buffered d_set db_set vdd vss clock_driver_nand
xpre_d d_set d_pre vdd vss clock_driver_inv wn=0.75 wp=1
xpre_db db_set db_pre vdd vss clock_driver_inv wn=0.75 wp=1
xdrive_d d_pre d vdd vss clock_driver_inv wn=2 wp=8 $ 500 fF in about 1 ns, pfet wide so that d and db cross above mid-rail at ss
xdrive_db db_pre db vdd vss clock_driver_inv wn=2 wp=8

* wire loads
cw_d_set d_set vss 5f
cw_db_set db_set vss 5f
.ends
