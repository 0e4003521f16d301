* the schematic of the typed-in cell, which has no wiring capacitance
.subckt demo inp inn outp outn c1 c2 nbias vss
xpair_a outp gate_a tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4
.ends
