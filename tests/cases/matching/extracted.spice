* wiring capacitance of a typed-in cell, gate_a 61 fF and gate_b 60 fF to everything
.subckt demo inp inn outp outn c1 c2 nbias vss
X0 outp gate_a tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
Cw0 gate_a vss 48f
Cw1 gate_a inp 10f
Cw2 c1 gate_a 1f
Cw3 c2 gate_a 1f
Cw4 gate_b vss 46f
Cw5 gate_b inn 10f
Cw6 c1 gate_b 2f
Cw7 c2 gate_b 1f
Cw8 gate_a gate_b 1f
Cw9 outp vss 20f
Cw10 outn vss 20f
Cw11 outp outn 0.5f
.ends demo
