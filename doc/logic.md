# Configuration logic

novrip_control (`rtl/novrip_control.sv`) holds novrip's configuration in a 12-bit register, written over a mode-0 SPI bus. SCLK idles low, MOSI is sampled on its rising edge, MSB first, and the master changes MOSI on the falling edge. A frame is exactly 12 bits and takes effect when cs_n rises. A frame cut short or overrun leaves the register as it was, and there is no readback. The register drives novrip's configuration pins as static levels.

Inside, a shift register and a 4-bit counter receive the frame while cs_n is low. They are held clear while cs_n is high or rst_n is low, and the counter stops at 13, so a long frame can never wrap back to 12. The rising edge of cs_n clocks the word register, which takes the shift register only if the counter reads exactly 12.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| sclk | in | SPI clock, at most 10 MHz |
| cs_n | in | chip select, active low, commits the frame on its rising edge |
| mosi | in | serial data, MSB first |
| rrl_en | out | high runs the ripple loop |
| dac_en, dac_sign, dac_code[5:0], dac_gain[1:0] | out | offset DAC settings |

## Configuration word

| Bit | 11 | 10 | 9 | 8..3 | 2..1 | 0 |
|---|---|---|---|---|---|---|
| Field | rrl_en | dac_en | dac_sign | dac_code | dac_gain | reserved |
| Reset value | 1 | 0 | 0 | 0 | 0 | 0 |

Reset gives 12'h800, so the DAC is off and the ripple loop runs. For example, the frame 12'hD2A (1101 0010 1010, sent left to right) keeps the ripple loop running and turns the DAC on with sign 0, code 37 and gain 1. The reserved bit is received and dropped, so it should be sent as 0.

## SPI timing

The fastest SCLK of the chip's SPI master is 10 MHz, and every figure below is taken at that rate.

| Quantity | Value |
|---|---|
| SCLK period | at least 100 ns, 50% duty |
| cs_n falling to the first SCLK rising edge | at least 50 ns |
| last SCLK rising edge to cs_n rising | at least 50 ns |
| MOSI valid after the SCLK falling edge | at most 20 ns |
| rst_n released | with cs_n high and SCLK idle, at least one SCLK period before cs_n falls |

The rst_n rule is not timed by the flow, because rst_n is the chip's power-on reset and comes from no clock (see Flow below).

## Verification

The self-checking testbench (`rtl/novrip_control_tb.sv`) runs novrip_control in Icarus against a reference model of its own. The model keeps the bits that the bench clocks in since cs_n last fell or rst_n was last released, and takes them as the word when cs_n rises and there are exactly 12 of them. The bench draws 4000 operations with a fixed seed from the following mix, each at an SCLK of 10 MHz (three times in five), 4 MHz or 1 MHz:

| Operation | Share |
|---|---|
| whole frame of 12 random bits | 8 in 20 |
| frame cut short, 0 to 11 bits | 3 in 20 |
| overrun frame, 13 to 32 bits | 3 in 20 |
| reset in mid-frame, sometimes with SCLK edges during reset, then 0 to 15 more bits | 2 in 20 |
| reset between frames | 1 in 20 |
| cs_n high for 2 to 21 ns inside a frame, then a second frame | 2 in 20 |
| cs_n low for 2 to 21 ns while idle | 1 in 20 |

cs_n rises either 1 ns or half a period after the last falling SCLK edge. All 11 outputs are compared with the model after every sampling edge, every cs_n rise, every assertion and release of reset, and during every idle time. The bench prints the number of checks and of failures, and a run that prints no figures or checks nothing fails.

The reset test (`rtl/novrip_control_reset_tb.sv`) starts 128 copies of the design with nothing initialised. Each copy holds rst_n low with its own mix of 0, 1, X and Z on sclk, cs_n and mosi, and rst_n itself starts at X or Z. The test counts every output bit that is X or Z while reset is held, and again after rst_n is released with the bus idle.

Both run from the `rtl` bench (`python3 -m measure.rtl`). The figures below come from `signoff sim signoff/novrip.toml rtl flow --corner tt --samples 0` on commit eb843bc, whose logic is that of d77ec5b.

| Figure | Value | Row |
|---|---|---|
| failures | 0 of 57,994 checks | logic_bench, at most 0 |
| frames committed | 1,785 | |
| frames left unused | 2,391 | |
| unknown output bits | 0 of 2,816 checks | logic_reset, at most 0 |

The planted fault `tests/faults/logic_sclk_falling_edge.patch` moves the receive register to the falling edge of SCLK, as in mode 1. The bench then reads 40,630 failures, and the fault run shows logic_bench caught. While we wrote the bench, five other slips were tried on scratch copies and each was caught: a commit at 11 bits, a counter without its stop at 13, a reset word of zero, the gain field one bit low, and a frame clear that ignores rst_n.

## Flow

`python3 -m measure.flow` (the `flow` bench) takes novrip_control through the kit's stock OpenROAD flow on sky130hd with `flow/config.mk`, into `build/flow`. The flow repairs at two corners together (ss at 1.60 V and 100 C, ff at 1.95 V and −40 C). We then time the routed design at each corner alone in OpenSTA (`flow/sta.tcl`), with that corner's Liberty and the routed parasitics. The constraints are in `flow/novrip_control.sdc` and include a 5% derate (0.95 early, 1.05 late) and 0.25 ns of clock uncertainty.

cs_n is a clock of its own. We draw it at 200 ns, rising 50 ns after a sampling edge of SCLK and falling 50 ns before one, which are the cs_n hold and setup of the table above. The clear of the frame logic is cs_n inverted and gated by rst_n, so its release is checked for recovery and removal against SCLK. The clear also races the commit on the same cs_n edge, because it resets the counter that the word register samples. OpenSTA times paths through the reset pins of flip-flops only when `sta_preset_clear_arcs_enabled` is set, so the SDC sets it and the race appears as a hold check at the word register. rst_n is the one false path. The clock tree builder skips the clear net (`flow/pre_cts.tcl`), and hold is repaired after the tree in `flow/post_cts.tcl`.

The figures come from the same run on commit eb843bc, routed layout with parasitics extracted by OpenRCX.

| Check | Slow corner (ns) | Fast corner (ns) | Path |
|---|---|---|---|
| setup | 29.594 | 29.671 | mosi to the first shift stage, 20 ns input delay after the falling SCLK edge |
| commit setup | 46.577 | 48.717 | counter to the word register |
| recovery | 47.723 | 48.844 | cs_n falling to the counter's reset pin, against SCLK |
| removal | 49.911 | 50.066 | cs_n falling to the shift register's reset pin, against SCLK |
| hold | 0.881 | 0.103 | counter bit 0 to counter bit 3 |
| clear against commit | 1.002 | 0.138 | cs_n rising through the clear to the word register's input |

The worst slack is 0.103 ns, a hold check at the fast corner (logic_slack, at least 0).

| Figure | Value |
|---|---|
| routing DRC violations (detailed router's report, checked against its log) | 0 |
| antenna violations (nets, check_antennas after detailed routing) | 0 |
| KLayout DRC violations (flow's sky130hd deck on the final GDS) | 0 |
| violations, the sum of the three | 0 (logic_violations, at most 0) |
| cells, taps and fill left out | 100 |
| design area | 1,503 um² |
| core | 60 by 60 um in an 80 by 80 um die |
| flow run time, synthesis to KLayout DRC, on 2 cores with the machine's other cores busy | 2.3 min |

The core is much larger than the cells need because the power grid's straps are 27 um apart. The flow's LVS is not run, since `make lvs` is broken on sky130hd as installed.
