# novrip

Novrip is a chopper-stabilized current-feedback instrumentation amplifier for a 5 kOhm pressure bridge, built from SKY130 1.8 V devices. It amplifies the bridge by 100 (40 dB) from a 1.6 to 2.0 V supply and keeps its residual input offset in the low microvolts from −40 to 125 C without trim. An AC-coupled ripple reduction loop nulls the input stage's offset current, so the chopping ripple never reaches the output, and a push-pull DAC in the feedback network can cancel the bridge's own imbalance.

The whole amplifier exists as hand-written transistor netlists and does its job in ngspice at every corner. The input transconductor (input chopper, LVT pair, tail and dummies) is drawn in common-centroid, and every whole-circuit bench simulates its extracted netlist as Gm1 and Gm2. A small SPI register, novrip_control, sets the ripple loop and the DAC, and runs inside the whole-circuit function bench in ngspice through d_cosim. A Python model predicts gain, offset, ripple and noise from the circuit's own simulated parameters. The datasheet is in `doc/datasheet.md`.

## Block diagram

```
 vdd ─┬─ bridge ─ inp/inn ─ CH1 ─ Gm1 ─┐
      │                                ├─ F ─ folding sources, cascodes, sinks ─ CH3 ─ O ─ Miller stage ─┬─ outp/outn ─ 100 kOhm ‖ 10 pF
      │        fbp/fbn ─── CH2 ─ Gm2 ─┘  ▲                                                               │
      │           ▲                      Gm5 ◄─ integrator ◄─ CH4 ◄─ Cs ◄──────────────────────────────┤
      │           └──── feedback network: outp ─ R2 ─ fbp ─ R1 ─ cm ─ R1 ─ fbn ─ R2 ─ outn
      └─ offset DAC ══► fbp/fbn (push-pull)                     cm ─► CMFB ─► folding sources
```

## Results

The table comes from the whole run `signoff run signoff/novrip.toml` of commit 913cb34, made by `.ci/run` on a clean clone with an empty HOME (SIGNOFF OPEN: 38 of 40 rows met, the two unmet rows in the pending list). In every whole-circuit bench Gm1 and Gm2 are the extracted transconductor and every other block is the schematic; the Netlist column is read from each run's own netlist (cells.spice in each run folder), and the benches of blocks alone (the integrator and the DAC) simulate schematics only. Model rows say model, and the logic rows come from the RTL in Icarus and from the routed netlist, which signoff marks "configured". Each cell of the table is the worst value at that corner: over 6 fixed-seed mismatch samples for the chop rows, the function rows at ss_hot_low, the integrator's gain and the DAC's zero, over 3 for the model rows, and at 125 C at every corner for noise. The table is made by `python3 -m measure.results signoff/novrip.toml build/signoff/novrip/spec/values.csv` after that run.

| Row | Limit | tt | slow_cold | fast_hot | ss_hot_low | ff_cold_high | fs_hot_low | Netlist |
|---|---|---|---|---|---|---|---|---|
| gain | 39.7 to 40.3 dB | 39.95 | 39.93 | 39.96 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| offset | at most 15 uV | 1.306 | 1.203 | 1.639 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| ripple | at most 10 uV | 2.902 | 2.562 | 3.431 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| settling | at most 1 ms | 0.6 | 0.72 | 0.54 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| noise | at most 45 nV/rtHz | 37.83 | 41.43 | 34.32 | 35.13 | 40.38 | 35.28 | schematic, extracted transconductor |
| phase_margin | at least 55 deg | 89.63 | 92.52 | 89.51 | 90.06 | 89.7 | 90.19 | schematic, extracted transconductor |
| supply_current | at most 300 uA | 190.1 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| psrr (stretch) | at least 90 dB | 143.2 | 146.4 | 136.3 | 164.1 | 168.1 | 143.6 | schematic, extracted transconductor |
| offset_5uv (stretch) | at most 5 uV | 1.306 | 1.203 | 1.639 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| function_typical | at most 5 % | 0.3307 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| function | at most 5 % | 0.3307 | 0.3966 | 0.4097 | 0.7072 | 0.3487 | 1.365 | schematic, extracted transconductor |
| local_loops | at least 45 deg | 50.83 | 50.63 | 52.93 | 52.05 | 51.25 | 51.25 | schematic, extracted transconductor |
| startup | at most 100 us | 60 | 87.1 | 60 | 60 | 60 | 60 | schematic, extracted transconductor |
| model_ripple | at most 20 % | 1.238 | 9.359 | 0.9805 | not a corner of the row | not a corner of the row | not a corner of the row | model on the schematic, extracted transconductor |
| model_ripple_running | at most 20 % | 258 | 47.8 | 282.2 | not a corner of the row | not a corner of the row | not a corner of the row | model on the schematic, extracted transconductor |
| logic_bench | at most 0 | 0 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | configured |
| logic_reset | at most 0 | 0 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | configured |
| logic_slack | at least 0 ns | 0.1035 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | configured |
| logic_violations | at most 0 | 0 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | configured |
| gain_fast_hot_low | 39.7 to 40.3 dB | not a corner of the row | not a corner of the row | 39.92 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| offset_fast_hot_low | at most 15 uV | not a corner of the row | not a corner of the row | 1.422 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| ripple_fast_hot_low | at most 10 uV | not a corner of the row | not a corner of the row | 2.874 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| gain_ss_hot_low | 39.7 to 40.3 dB | not a corner of the row | not a corner of the row | not a corner of the row | 39.9 | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| function_ss_hot_low | at most 5 % | not a corner of the row | not a corner of the row | not a corner of the row | 1.198 | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| output_common_mode | -15 to 15 mV | -4.822 | -2.339 | -7.251 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| output_common_mode_fast_hot_low | -15 to 15 mV | not a corner of the row | not a corner of the row | -4.665 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| local_loops_fast_hot_low | at least 45 deg | not a corner of the row | not a corner of the row | 53.04 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| offset_gap | at most 15 uV | not a corner of the row | not a corner of the row | 2.134 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| ripple_gap | at most 10 uV | not a corner of the row | not a corner of the row | 3.859 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| integrator_gain | at least 72 dB | 81.06 | 78.5 | 83.02 | 78.03 | 80.46 | 74.74 | schematic |
| integrator_gain_fast_hot_low | at least 72 dB | not a corner of the row | not a corner of the row | 76.93 | not a corner of the row | not a corner of the row | not a corner of the row | schematic |
| bias_ok_release | at least 90 % | 97.98 | 95.23 | 98.41 | 98.57 | 97.42 | 99.03 | schematic, extracted transconductor |
| bias_ring | at most 5 mV | not a corner of the row | not a corner of the row | 0.0002151 | not a corner of the row | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| dac_logic | at most 0 legs | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| model_gain | 39.7 to 40.3 dB | 40.02 | 40.02 | 40.01 | not a corner of the row | not a corner of the row | not a corner of the row | model on the schematic, extracted transconductor |
| model_settling | 0.667 to 1.5 | 0.1262 | 0.09904 | 0.1445 | not a corner of the row | not a corner of the row | not a corner of the row | model on the schematic, extracted transconductor |
| function_common_mode | -15 to 15 mV | -2.463 | 0.2997 | -5.071 | -0.7434 | -4.214 | -3.617 | schematic, extracted transconductor |
| function_common_mode_ss_hot_low | -15 to 15 mV | not a corner of the row | not a corner of the row | not a corner of the row | -3.354 | not a corner of the row | not a corner of the row | schematic, extracted transconductor |
| function_dac_word | 3576 to 3576 | 3576 | 3576 | 3576 | 3576 | 3576 | 3576 | schematic, extracted transconductor |
| dac_zero | at most 2 uV | 0.6548 | 0.5731 | 0.8516 | 0.618 | 0.5918 | 0.6117 | schematic |
| dac_monotonic | at most 0 steps | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| dac_full_scale | -2 to 2 % | -0.1176 | -0.09258 | -0.1774 | -0.2036 | -0.0703 | -0.1938 | schematic |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, −40 C, high R and C) and fast_hot (ff, 2.0 V, 125 C, low R and C), with three crossings of the ranges kept as corners of our own: ss_hot_low (ss, 1.6 V, 125 C, low R and C), ff_cold_high (ff, 2.0 V, −40 C, high R and C) and fs_hot_low (fs, 1.6 V, 125 C, low R and C). The rows named fast_hot_low run at fast_hot with the supply at 1.6 V, and the gap rows with the chopping phases 200 ns apart instead of 50 ns. The noise figure is an estimate: 1.2 times the thermal floor at 1 kHz of .noise with the choppers held, taken from the devices' thermal terms, because ngspice has no periodic noise analysis and its devices are silent in transients.

Every row of the circuit is met at every corner over its seeds. The thinnest margins are the noise at slow_cold, 125 C (41.4 nV/rtHz against 45), the start-up at slow_cold on the 1 us ramp (87.1 us against 100), the settling at slow_cold (0.72 ms against 1, judged against the 1.2 to 1.4 ms window, while the ripple loop still settles), the local loops at slow_cold (50.6 degrees against 45), the integrator's gain at fs_hot_low (74.7 dB against 72) and the routed logic's hold slack at the fast corner (0.10 ns). The model matches the transistors' ripple with the ripple loop held within 9.4% (slow_cold, sample 2) against 20%. Two rows of the model are not met and stand in the pending list: with the loop running it reads the ripple within 20% at three of its nine points and up to 282% off at the others (model_ripple_running), and its ripple decay, τ·ln(held ripple/2 uV), is 0.10 to 0.53 of the transistors' settling at the same seed (model_settling, a row of our own). The three planted faults of this configuration are caught: a falling-edge receive register by logic_bench (40,630 failures), a tenfold output load by supply_current (556 uA) and a ninth R1 unit by the model's gain (40.90 to 40.92 dB). The long mismatch sweep of an earlier netlist, 30 seeds at tt and 10 at each of slow_cold and fast_hot, met every row it judges at every seed; it and the other runs outside CI are in the Recorded runs document under `doc/`.

The transconductor alone passes its own sign-off, `signoff run signoff/transconductor.toml`: DRC clean in KLayout's and Magic's rules, LVS matched (19 devices), its matching rows met from its own layout (every centroid 0 um apart, no bare finger, gates within 0.024%), its layout faults caught, and the noise row on the extracted netlist at 26.6 to 32.6 nV/rtHz at 125 C, against 45 (the same CI run).

The datasheet, `doc/datasheet.md`, gives the electrical characteristics as min, typical and max over these corners and seeds, with the plots drawn from this run by `make plots`.

![Full-scale 1 kHz signal at tt](doc/plots/function_tt.png)

The function bench at tt: the output against 100 times the bridge signal. Before the SPI frame at 120 us the +10 mV imbalance drives the output to its limit. After it the DAC cancels the imbalance, and from 0.3 ms the output follows the full-scale signal, with 0.33% of RMS error over the window from 0.6 ms after the best-fit delay of 5.1 us.

Runs that are too long or too special for CI, such as the design review's cases, the crossings and the gap charge, are kept in the Recorded runs document under `doc/`.

## How it works

The input chopper CH1 turns the bridge voltage into a 50 kHz square wave, and Gm1 (an LVT NMOS pair, because a standard-threshold pair has no headroom at 1.6 V and −40 C) turns it into a current. Gm2, a second copy of the same cell, does the same with the fed-back hundredth of the output. Both currents meet at the folding nodes F of a folded cascode. The loop forces gm1·vin = gm2·vfb, so the gain is (gm1/gm2)·(1 + R2/R1 + R2/Rdac) = 100, with R2, R1 and the DAC's source resistance Rdac counted in identical poly units.

CH1's switches are LVT nfets alone, and a 0.5 pF capacitor holds each pair gate. In the non-overlap gap between the phases every switch is open and the gates float, so whatever charge the opening switches leave there is an error signal for the whole gap. A complementary switch's pfet left about five times the nfet's charge, so we dropped it and made the gates stiffer.

CH3 sits at the drains of the two folded-cascode branches and swaps them onto the first-stage outputs op and on. Every element of a branch (folding source, both cascodes, sink) is therefore chopped, as are Gm1 and Gm2. Only the Miller output stage stays at DC, and its offset is divided by the first stage's gain. We first placed CH3 at F, as most chopper CFIAs do, but then the cascodes' mismatch was demodulated straight to DC (see the design review's DR13).

The offsets reach the Miller stage as a 50 kHz square-wave current and would leave a triangle of up to half a volt at the output. Sense capacitors Cs pass that triangle into CH4, which demodulates it to DC, and a fully differential integrator drives Gm5, which injects a DC current at F that cancels the offset current. Cs blocks DC, so the ripple loop never sees the signal. Hold switches keep Gm5 at zero until the bias is up and while rrl_en is low. The bias block raises bias_ok only once a leg that copies its core current through a resistor, and so needs about 0.4 V more supply than the core, carries at least half of that current. The core is cascoded and its current barely moves above its own knee, so the loop starts with the bias within a few percent of its final value on any supply ramp.

The common-mode feedback senses the midpoint cm of the feedback network and sets the folding sources, whose current can fall to zero. Outputs that start at 0 V therefore pull the folding current down instead of latching. A slow integrating path beside the degenerated pair removes the pair's residual error, so the output common mode sits within a few millivolts of vdd/2. The PMOS cascodes take their gate from a stack of folding-source fingers at a higher current density, so their bias follows the folding sources' saturation voltage over process, supply and temperature.

## Blocks

| Block | File | What it holds |
|---|---|---|
| transconductor | `netlist/transconductor.spice`, drawn by `layout/transconductor.tcl` | CH1 or CH2 (LVT nfet switches), gate hold capacitors, LVT NMOS pair, 20 uA tail, dummies |
| folded_cascode | `netlist/folded_cascode.spice` | folding sources, PMOS and NMOS cascodes, sinks, CH3 at the branch drains |
| output_stage | `netlist/output_stage.spice` | LVT common-source drivers, PMOS loads, 10 pF Miller capacitors with nulling resistors |
| common_mode_feedback | `netlist/common_mode_feedback.spice` | vdd/2 divider, degenerated LVT pair and slow integrating path driving the folding sources |
| ripple_loop | `netlist/ripple_loop.spice` | Cs, CH4, integrator with its CMFB and summing-node path, hold switches, Gm5 |
| bias | `netlist/bias.spice` | cascoded constant-gm reference with start-up, mirrors, cascode gates, and bias_ok from a leg that needs more headroom than the core |
| clock_driver | `netlist/clock_driver.spice` | buffers for c1 and c2; cross-coupled d and db |
| feedback_network | `netlist/feedback_network.spice` | R2 of 11 units in series, R1 of 8 units and a trim branch in parallel |
| offset_dac | `netlist/offset_dac.spice` | two complementary 10-bit R-2R ladders, sign, gain and enable logic; the gain shift is made of transmission-gate multiplexers |
| novrip | `netlist/novrip.spice` | novrip_core, the instances above with Gm2's inputs and the CMFB input as ports of their own, and novrip, which joins them to the feedback network |

The drawn transconductor measures 37.2 by 77.4 um (2,883 um², from `signoff run signoff/transconductor.toml` on commit fed0f65).

![Input transconductor layout](doc/plots/transconductor_layout.png)

The input chopper sits under the two hold capacitors as two rows of switch halves, D Sa Ca Cb Sb D over D Sb Cb Ca Sa D, where S is a c1 (straight) switch, C a c2 (cross) switch, and a and b the gate each one drives. Each phase's two sides and the two phases therefore share one centroid, and every switch finger has a like neighbour or a dummy. The pair below is drawn the same way in two rows, D A B B A D over D B A A B D, and the tail fills four rows of five fingers under it. The hold capacitors are mirror images about the centre line, the two clocks are routed alike, and every pin has its mirror image, so that a folded cascode can be placed beside the cell.

`measure/matching.py` reads the fingers and capacitor plates of the drawn cell from its GDS, with their nets, and the transconductor's configuration holds its figures as rows of our own. On commit fed0f65 every centroid distance reads 0 um, no matched finger has a bare side, and the extracted gates differ by 0.024% (58.97 against 58.96 fF). A planted fault that turns both pair rows into A A B B (centroids 3.7 um apart) passes DRC, LVS and extraction, and is caught by the pair's centroid row.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| inp, inn | in | bridge outputs, common mode vdd/2, full scale ±10 mV |
| outp, outn | out | 100·(inp − inn) around vdd/2 |
| ph1, ph2 | in | 50 kHz non-overlapping chopping phases, rail to rail |
| rrl_en | in | high runs the ripple loop, low holds Gm5 at zero |
| dac_en, dac_sign, dac_code5 to dac_code0 | in | correction of ±code/63 of full scale; dac_sign low subtracts |
| dac_gain1, dac_gain0 | in | full scale of 10, 5, 2.5 or 1.25 mV at the input at 1.8 V, scaling with vdd |

## Running it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with its d_cosim library for Icarus, Icarus Verilog 13, Magic, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 kit (sky130A) under `$PDK_ROOT`, GNU make and Debian's Python 3 with python3-venv, python3-numpy and python3-pytest. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

- `make main` runs the main job: the whole circuit at tt, printing the function and chop figures.
- `make test` runs the tests as CI does: it builds a Python environment under `build/venv` on top of Debian's packages, runs the measurement tests, draws the transconductor into `build/layout`, then runs `signoff run` on every configuration in `signoff/`. `.ci/run` installs the Debian packages and calls it.

While designing, `make sim BENCH=chop CORNER=tt` (or `signoff sim signoff/novrip.toml chop --corner tt`) runs one bench at one corner. `make layout` draws the transconductor and `make layout-plot` renders its picture. Runs too long or too special for CI have targets of their own, and their results are kept in the Recorded runs document under `doc/`: `make recorded` (the design review's cases), `make crossings` (each block's shortest bench at the crossings of the ranges), `make sweep` (the chop bench over 30 seeds at tt and 10 at each of slow_cold and fast_hot), `make drift` (10 ms at fast_hot) and `make psrr_floor` (the PSRR bench at ten times tighter reltol). `make logic` runs the configuration logic's bench, reset test and flow alone, and `make plots` redraws the datasheet's plots from the last whole signoff run.

The Python model in `model/` computes gain error, offset, ripple and noise from parameters that its bench (`signoff sim signoff/novrip.toml model`) takes from the whole circuit at the run's corner and seed, with the choppers held. The same bench compares the model's ripple with the transistors' while the ripple loop is held, where the ripple is hundreds of microvolts, and while it runs, over the chop deck's own window, with the integrator's offset and the summing nodes' current read where the running loop keeps them, and it holds the model's ripple decay against the running transient's settling. `make model_spread` draws the offset and ripple of 1000 seeds at each corner from the spreads of 10 model runs there, and `make model_dac` prints the offset DAC's transfer over every word by its design equations.

Benches are plain ngspice decks in `benches/`. They drive the real bridge (four 5 kOhm resistors from their own source), clocks with 5 ns edges and a 50 ns gap through 1 kOhm, and the 100 kOhm and 10 pF load with 2 pF a side. One bench holds the offset DAC alone: `benches/dac_logic.sp` steps through all 1024 input words (six code bits, sign, two gain bits, enable) and `measure/dac_logic.py` counts the ladder legs that sit more than 10% of vdd from the level the word asks for; its row, dac_logic, is one of our own at all five corners. The function bench (`benches/fn.sp`) runs novrip_control in ngspice's d_cosim with Icarus: after power-up it writes one SPI frame at 10 MHz that sets the DAC to cancel a +10 mV bridge imbalance, ratiometric with the supply, and then applies the full-scale 1 kHz signal on top. The DAC bench (`benches/dac.sp`) holds the outputs at vdd/2 and reads the DAC's correction at Gm2's inputs over every word. Whatever is computed outside ngspice (period averages, the chopping-tone amplitude, settling, the delay-removed function error, the noise floor, phase margins, the start-up operating point) is in `measure/`, with its tests in `tests/`.

## Status

Every block of the specification exists as a transistor netlist, the input transconductor is drawn and extracted with its chopper and pair in common-centroid, and the configuration logic, the Python model and the planted faults are built. The folded cascode and the output stage are not drawn yet and stand in `signoff/pending`.

In the clean-clone CI run of commit 913cb34 (an empty HOME, CI=true, no standard input, a read-only copy of the shared folder beside it), `.ci/run` exited 0: 371 measurement tests passed with 4 listed misses, novrip ended SIGNOFF OPEN with 38 of its 40 rows met at every corner over their seeds and its three planted faults caught, and the transconductor ended SIGNOFF PASS. The two unmet rows are the model's: the running ripple comparison and the check of τ against the transistors' settling, both in the pending list with their figures and attempts. The held ripple comparison, which had stopped at three points on this netlist, is met at all nine again since the held deck reads the integrator at the summing nodes' running common mode.

That run took 65 min 20 s of wall time and 436 CPU-min on this machine's 8 cores, against 104 min for the landing run before it. The 40 minutes that CI aims at are not met. The whole-circuit decks were shortened where the rows allow (longer time steps between the chopping edges, the gain read over five periods, the fast ramp's start-up deck 0.4 ms long, the function window from 0.6 ms), and the six chop runs at ss_hot_low were folded into the function bench's. Of the novrip run's 427 CPU-min (read from its run folders' times), the 30 chop runs, 12 function runs and 9 model runs take 313. The rows of the specification alone, at its three corners and at our three crossings, take about 296 CPU-min, about 41 minutes on 8 cores at this run's parallelism, so the aim would need fewer rows or seeds of our own in CI than the 131 CPU-min that they take now; they were kept. The Design review document keeps the review's findings, Design failures the failures met while designing and Bench and measurement repairs the benches' own, all under `doc/`.
