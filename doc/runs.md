# Recorded runs

These runs cover the design review's cases that are too long, too special or too slow for CI, at tt unless a corner is named. Each entry gives the command, what it showed, and what it means for the design, and says which netlist it ran on.

The entries DR1 to DR9 were first run on the first circuit (commit 4180a10, all blocks schematic, complementary input switches, the first CMFB and bias). `make recorded` repeats them, and the tables below give both where they differ. Its runs on the present netlist were made on commit eca8f00, whose netlists, layout script and decks are those of the commit that this document comes with, with the extracted transconductor (common-centroid input chopper) and every other block schematic. The chop waveform at fast_hot was read on the first circuit only.

## DR1: integrator input pair 2 mV off

`make recorded` copies the tracked tree to `build/runs/integrator_offset`, applies `tests/cases/runs/integrator_offset.patch` (a 2 mV source in series with one gate of the integrator's input pair) and runs `signoff sim signoff/novrip.toml chop --corner tt --samples 0` there.

| | nominal | pair 2 mV off |
|---|---|---|
| ripple, input-referred | 0.00001 uV | 23.5 uV |
| offset | 0.16 uV | 0.11 uV |
| settling | 0.10 ms | 0.46 ms |

The review predicted about 16 uV (0.81·Vos_int/100). The simulated 23.5 uV is higher by 1/k, because the loop nulls the triangle that Cs sees, which the closed main loop has shrunk by k ≈ 0.69. The budget line for this term should read 0.81·Vos_int/(100·k). With σ(Vos_int) of 0.127 mV from the integrator's own bench (six seeds), the 1σ ripple from this term is about 1.5 uV, inside the 10 uV row.

## DR2 and DR3: power-up and a start from the rail

The startup row powers up the whole circuit with 1 us and 1 ms supply ramps at every corner (`signoff run signoff/novrip.toml`, bench startup). Bias current and output common mode are within 5% of their final values this long after the supply reaches 90%:

| ramp | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 us | 25.1 us | 21.1 us | 21.1 us |
| 1 ms | 56 us | 52 us | 56 us |

On the 1 ms ramp the figure is set by the ramp itself: the outputs follow vdd/2 until the supply stops at 1 ms. No corner latched.

The chop bench starts every run from the hold. One more run starts with the integrator output forced to its rails (`.ic` of int_n at vdd and int_p at 0 V, supply already up, so the hold has released): `signoff sim -j 4 runs/recorded.toml chop_rail --corner tt --samples 2 --out build/runs/seeded`, part of `make recorded`.

| | first circuit, two seeds | commit eca8f00, two seeds | eca8f00 from the hold (chop bench, same seeds) |
|---|---|---|---|
| settling to within 2 uV | 0.58 and 0.40 ms | 0.98 and 0.58 ms | 0.22 to 0.60 ms |
| offset | 3.54 uV at worst | 0.32 uV at worst | 0.33 uV at worst |
| ripple | 3.54 uV at worst | 3.83 and 1.00 uV | 0.36 to 0.42 uV |

From the rail the differential loop recovers within about 0.2 ms, but the summing nodes start at 0.84 V from the rail's operating point, fall to 0.72 V at 10 us and sit at 1.01 V at 100 us before they creep back to their rest level (0.87 V at 1 ms). Their pseudo-resistors' mismatch moves the ripple with that creep, which sets the 0.98 ms and is still in the ripple window at 1.2 to 1.4 ms (3.83 uV against 0.41 uV from the hold at the same seed). The settling row starts from power-up, where the hold resets the summing nodes, so this case needs a disturbance after start-up. It lies within the 1 ms row with 2% to spare, and is the slowest case recorded (see Design failures, "Ripple loop's slow tail").

## DR5: numerical floor of the chop bench

`signoff sim -j 2 signoff/novrip.toml chop --corner tt --samples 2` at reltol 1e-4 (the project's setting) and again with `-D reltol=1e-5`, both part of `make recorded` on commit eca8f00. The chop bench of the configuration also runs its own rows' points, fast_hot's at 1.6 V and the 200 ns gap, at tt here:

| point, two seeds | offset, 1e-4 | offset, 1e-5 | ripple, 1e-4 | ripple, 1e-5 |
|---|---|---|---|---|
| tt | 0.044 to 0.325 uV | 0.050 to 0.324 uV | 0.356 to 0.416 uV | 0.355 to 0.412 uV |
| tt, vdd = 1.6 V | 0.043 to 0.381 uV | 0.051 to 0.384 uV | 0.189 to 0.482 uV | 0.188 to 0.479 uV |
| tt, 200 ns gap | 0.930 to 1.134 uV | 0.916 to 1.170 uV | 0.150 to 0.403 uV | 0.143 to 0.426 uV |

Offset moves by at most 0.036 uV and ripple by at most 0.023 uV, inside the 0.3 uV that the plan allows. On the first circuit the same two seeds moved by at most 0.006 uV. The model's running comparison (model_ripple_running) is therefore not decided by the solver: the transistors' running ripple is 0.4 to 4.2 uV over seeds and moves by under 0.03 uV here.

## DR6: the input switches' share of the noise

The noise row prints it at every corner (bench noise, at 125 C). The figures below come from the clean-clone CI run of commit dc7c74b, with the extracted transconductor (32 switch devices of CH1 and CH2 in the signal path, with the common-centroid chopper's halves and dummies) and every other block schematic:

| corner | estimate | white floor | switches | share of the floor's power | bridge, printed beside |
|---|---|---|---|---|---|
| tt | 37.83 nV/rtHz | 31.52 nV/rtHz | 4.54 nV/rtHz | 2.1% | 10.5 nV/rtHz |
| slow_cold | 41.43 nV/rtHz | 34.52 nV/rtHz | 7.28 nV/rtHz | 4.4% | 10.5 nV/rtHz |
| fast_hot | 34.32 nV/rtHz | 28.60 nV/rtHz | 3.43 nV/rtHz | 1.4% | 10.5 nV/rtHz |
| ss_hot_low | 35.13 nV/rtHz | 29.27 nV/rtHz | 7.29 nV/rtHz | 6.2% | 10.5 nV/rtHz |
| ff_cold_high | 40.38 nV/rtHz | 33.65 nV/rtHz | 3.42 nV/rtHz | 1.0% | 10.5 nV/rtHz |
| fs_hot_low | 35.28 nV/rtHz | 29.40 nV/rtHz | 7.28 nV/rtHz | 6.1% | 10.5 nV/rtHz |

The first circuit read 30.9, 35.7 and 25.4 nV/rtHz at tt, slow_cold and fast_hot, with the switches at 3.4 to 5.6% of the power. The estimate has risen since then while the switches' share has not, so the rise lies in other devices; which ones was not traced here.

## DR7: simulation time

One chop run (2 ms of transient, whole circuit) takes 62 to 75 s of CPU at reltol 1e-4 and about 114 s at 1e-5 on this machine. A whole `signoff run signoff/novrip.toml` (18 chop runs, 3 fn, 6 start-up, 3 PSRR and the short benches) took 37 min of CPU and 5 min of wall time on 8 cores, well inside the CPU budget of 200 minutes; on 2 cores that would be about 20 min of wall time, an estimate from the CPU time that was not run. The whole CI (`.ci/run` on a clean clone with an empty HOME: package check, 54 measurement tests and that signoff run) took 5 min 8 s of wall time and 37.6 min of CPU on this machine's 8 cores, and prints its own time at the end of every run.

## DR8: bridge imbalance cancelled by the DAC

`signoff sim runs/recorded.toml dac_cancel --corner tt --samples 0`: +10 mV of bridge imbalance, DAC on with code 63, sign 0 and full scale 10 mV, then the usual 5 mV gain step.

| | DAC off, balanced bridge | +10 mV cancelled by code 63 |
|---|---|---|
| output common mode | 0.973 V | 0.973 V |
| residual input offset | 0.16 uV | −41 uV |
| gain | 39.92 dB | 39.92 dB |

The output common mode did not move, which is the fix of DR8. The −41 uV residual is 0.4% of the correction. Its cause has not been pinned down yet: the DAC's own bench, with an ideal amplifier, gives 0.12% at code 63, and the rest is not accounted for.

### Residual after cancelling

The −41 uV above was recorded on commit 4ff6267, before the input chopper, the common-mode feedback and the folding sources were reworked. We first ran the same case on commit 47aa7f1's netlist and repeated it with `make recorded` on commit eca8f00 (`signoff sim runs/recorded.toml dac_cancel --corner tt --samples 0`), which gave the figures below to the digits shown: +12.04 uV of residual, 39.989 dB, 0.8975 V of output common mode, 9.996 mV at the pins and 9.9987 mV at Gm2's input. The deck now also averages the differential voltage at the input pins and at Gm2's inputs (v(fbp) − v(fbn)) over the offset's window, 1.2 to 1.4 ms, so that the residual can be taken apart. The DAC's code-63 value comes from the DAC bench (`signoff sim signoff/novrip.toml dac --corner tt --samples 0`), which holds the outputs at vdd/2 so that v(fbp) − v(fbn) is the correction at the input.

| quantity at tt, 1.2 to 1.4 ms | value |
|---|---|
| residual input offset (output over the measured gain) | +12.0 uV |
| gain | 39.989 dB |
| output common mode | 0.8975 V |
| input at the pins, v(inp) − v(inn) | 10 mV − 3.96 uV |
| Gm2's input, v(fbp) − v(fbn) | 9.9987 mV |
| DAC's correction in the loop, v(fbp) − v(fbn) − vod/100.014 | 9.9867 mV |
| DAC's correction on its own bench, code 63, gain 0 | 9.9882 mV (−0.12%) |

With the loop closed, the output over the feedback factor is the gap between what Gm2 sees and the DAC's correction, so the residual splits into three terms:

| term | contribution |
|---|---|
| the DAC's code-63 value under 10 mV·vdd/1.8 V | +11.8 uV |
| the bridge loaded by the chopped input (10 mV read as 10 mV − 3.96 uV at the pins) | −4.0 uV |
| Gm2 settling above the pins, and the DAC 1.5 uV lower in the loop than on its bench | +4.2 uV |
| sum, against the measured +12.0 uV | +12.0 uV |

So on the present netlist the residual is set by the DAC's own code-63 value. It is 0.12% under the nominal, because the ladder gives 504/512 of vdd·R2/(100·Rdac) and the leg switches add to Rdac. The other two terms are a few uV each and nearly cancel. The loop's finite gain only scales the output and is no cause. The DAC's output resistance in the feedback ratio and the real output common mode are both in the in-loop correction, which agrees with the DAC bench to 1.5 uV. The Gm2 figure rests on ngspice's five printed digits, so it is good to about 0.1 uV. The residual is well under the 2% full-scale row of the DAC bench, and no design fault turned up.

The same deck on a copy of commit 4ff6267 (`git archive 4ff6267`, the averages added, `signoff sim runs/recorded.toml dac_cancel --corner tt --samples 0` in that copy) gave −41.0 uV again, and takes apart the same way:

| term on commit 4ff6267 | contribution |
|---|---|
| the DAC's code-63 value under 10 mV·vdd/1.8 V | +11.8 uV |
| the bridge loaded by the chopped input (the pins read 9.9987 mV) | −1.3 uV |
| Gm2 settling 51.4 uV under the pins (9.9473 mV against 9.9987 mV) | −51.4 uV |
| sum, against the measured −41.0 uV | −40.9 uV |

The −41 uV was therefore the two transconductors' unequal gain on that netlist. Gm2's input sat 0.51% under the pins at 10 mV and 0.93% under them for the 5 mV step, which is also the gain's 0.92% shortfall (39.92 dB). The DAC's correction is not scaled by that ratio, so the ratio's error on the 10 mV showed up whole in the residual. The present netlist brings Gm2 to within 3 uV of the pins at 10 mV and the gain to 39.989 dB, which leaves the DAC's own +11.8 uV.

### Function bench with the logic setting the DAC

The function bench writes the DAC's word over SPI in d_cosim and cancels +10 mV (code 63, sign 0) in CI. The opposite imbalance was run once by hand, `signoff sim signoff/novrip.toml fn --corner tt --samples 0 --at offset_mv=-10 --out build/runs/fn_negative` on commit 913cb34 (extracted transconductor). The frame then sets the sign bit (word 4088), and the function error is 0.3302% against 0.3307% for +10 mV in the CI run, with the same delay (5.14 us), fitted gain (39.98 dB) and output common mode (2.46 mV under vdd/2), because the nominal draw is symmetric. The function_dac_word row expects the +10 mV word, so it reads as missed on that run by design.

## DR9: summing nodes started 0.3 V off

The plan asks for this case at fast_hot, where junction leakage at 125 C loads the summing nodes most. `signoff sim -j 4 runs/recorded.toml chop_sum --corner fast_hot --at sum_start=1.20,0.60 --samples 2` (part of `make recorded`, commit eca8f00) forces the integrator's summing nodes by `.ic` to 1.20 V or 0.60 V at t = 0, 0.3 V either side of their operating point there (0.90 V), with the supply already up. The first circuit's run of the same case was at tt (operating point 0.82 V).

| start | summing-node CM at 100 us | at 1 ms | settling, two seeds | ripple | offset |
|---|---|---|---|---|---|
| 0.3 V high, fast_hot | 1.13 to 1.15 V | 0.913 V | 1.00 and 0.26 ms | 0.88 and 0.52 uV | 0.46 and 0.23 uV |
| 0.3 V low, fast_hot | 0.81 to 0.82 V | 0.894 to 0.900 V | 0.54 and 0.18 ms | 0.05 and 0.35 uV | 0.46 and 0.23 uV |
| 0.3 V high, tt, first circuit | 1.04 V | 0.85 to 0.86 V | 0.66 and 0.46 ms | | |
| 0.3 V low, tt, first circuit | 0.55 V | 0.81 to 0.82 V | 0.16 and 0.20 ms | | |

The common-mode path through the pseudo-resistors pulls the summing nodes back slowly, and leakage at 125 C does not hold them off: both starts end within 20 mV of the operating point by 1 ms. Started high, one seed settles at 1.00 ms, the figure's last period before the window, so it is at the edge of the 1 ms that the settling row allows after power-up. At power-up the hold resets the summing nodes, so this case needs a disturbance after start-up, and the settling row itself is met at every corner with its worst at 0.74 ms.

## Chop waveform at fast_hot

The output of the chop bench's sample with the largest ripple (fast_hot, sample 1, from the whole signoff run) was plotted and read. After a 110 mV overshoot at 20 us, the power-up transient is gone by 100 us, and offset and ripple settle within 0.2 ms. The residual output is not the triangle that an offset current leaves: it is a step of about 1.5 mV at each ph2 edge, decaying with the main loop's time constant of about 5 us, and a dip of about 0.1 mV at each ph1 edge. That edge pattern sets the 4.3 uV of ripple at this corner. Its source (charge injection of CH1 or CH2 into the bridge, or of CH3 into op and on) has not been isolated yet.

## Gap charge (DR23)

`signoff sim -j 4 runs/recorded.toml gap_charge --corner tt,fast_hot --samples 10` (part of `make recorded`) chops one transconductor, the extracted cell, from the clock driver and the bias block, with its outputs held at a folding node's voltage. It reads the gates in the middle of each non-overlap gap and the error charge of each gap: the differential output charge from 20 ns before the gap to 20 ns after it, less the pair's offset current over the same window.

| | first circuit, fast_hot | one-row chopper, tt | one-row chopper, fast_hot | common-centroid chopper, tt | common-centroid chopper, fast_hot |
|---|---|---|---|---|---|
| gates' common-mode jump in the gap | +116 mV | −17.5 mV | −27 mV | −16.6 to −17.0 mV | −26.3 to −26.4 mV |
| gate difference in the gap, one sigma | 0.94 mV | 0.09 mV | 0.10 mV | 0.084 and 0.039 mV | 0.093 and 0.047 mV |
| error charge per gap, one sigma | 12.4 and 12.1 fC | 1.05 and 1.01 fC | 1.39 and 1.34 fC | 0.99 and 0.46 fC | 1.29 and 0.66 fC |

The common-centroid columns come from `make recorded` on commit eca8f00, the one-row columns from the same deck on commit 814a26f. The two figures of each cell are the two gaps that the deck reads, ending at 50 and 60 us, one at each phase change. With the redrawn chopper the second gap's error charge halved while the first's stayed, so the remaining charge is no longer the same in both gaps. Its cause was not looked into.

The first circuit's column comes from the same deck run on a copy of the tree at commit 01e84b6 (complementary switches, no hold capacitors, schematic). On the whole circuit the chop bench's worst ripple over six seeds at fast_hot went from 4.31 to 1.95 uV and the worst offset from 5.71 to 3.17 uV with the new switches alone (a copy of the same commit with only the transconductor and clock driver changed, schematic).

## Crossings of the ranges

`make crossings` runs each block's shortest benches (stab, loops, noise, supply) once at the four crossings, with the extracted transconductor and every other block schematic: slow and cold at 2.0 V (slow_cold_2v0), fast and hot at 1.6 V (fast_hot_1v6), and passives against transistors (ss_hot_low: ss, 125 C, 1.6 V, low R and C; ff_cold_high: ff, −40 C, 2.0 V, high R and C). The block benches of the first circuit were removed, so these whole-circuit benches are the shortest that hold each block with its neighbours.

The table is from the run of the four short benches on the netlist of commit 47aa7f1 (`signoff sim -j 2 runs/recorded.toml stab loops noise supply --corner ss_hot_low,ff_cold_high,slow_cold_2v0,fast_hot_1v6 --samples 0`, 2 min of wall time). The loops bench breaks the CMFB loop through buffered holds, as described below.

| bench | slow_cold_2v0 | fast_hot_1v6 | ss_hot_low | ff_cold_high |
|---|---|---|---|---|
| main loop phase margin, both phases | 89.7 deg | 89.7 deg | 90.0 deg | 89.7 deg |
| main loop unity-gain frequency | 22.9 kHz | 39.7 kHz | 41.0 kHz | 22.6 kHz |
| local loops, worst | 53.6 deg (integrator CM) | 53.1 deg (CMFB) | 52.6 deg (CMFB) | 55.8 deg (integrator CM) |
| noise estimate at 125 C | 40.3 nV/rtHz | 35.0 nV/rtHz | 35.1 nV/rtHz | 40.4 nV/rtHz |
| supply current | 137.6 uA | 272.1 uA | 287.7 uA | 133.7 uA |

The supply current is held to the specification's 300 uA at tt only, where it reads 189 uA. Hot and slow at 1.6 V it comes within 4% of that figure. The first run of the crossings, on commit 814a26f before the cascoded bias core, read 253.6 uA at ss_hot_low and 246.9 uA at fast_hot_1v6. A scratch copy of the supply bench with a 0 V source in each block's supply (not committed) shows where the current goes. Every block rises by the same factor of about 1.5, which is the constant-gm bias at work: its current goes as 1/(μ·R²), mobility falls by about a third from 27 to 125 C, and the low-R corner shortens R.

| block | tt | ss_hot_low |
|---|---|---|
| bias | 37.2 uA | 55.0 uA |
| folded cascode | 52.9 uA | 81.2 uA |
| output stage | 81.4 uA | 128.4 uA |
| CMFB | 9.3 uA | 13.1 uA |
| ripple loop | 3.4 uA | 4.9 uA |
| offset DAC | 5.2 uA | 5.1 uA |
| clock driver | 0.02 uA | 0.02 uA |

The CMFB loop at fast_hot_1v6 read 49.2 deg in phase 1 and 35.0 deg in phase 2, with the same operating point in both phases, and at tt 58.4 deg against 141 deg. That was the solver, not the circuit: the 1e9 H break with the CMFB's loop gain of about 5·10⁶ left the AC matrix so ill-conditioned that the default solver garbled one phase with the extracted transconductor (see Design failures). With the loop broken through buffered holds, `signoff sim signoff/novrip.toml loops --corner tt,slow_cold,fast_hot,ss_hot_low,ff_cold_high --samples 0` and the same at fast_hot with `--at vdd=1.6` (extracted transconductor, the integrator of the next section) read both phases alike everywhere:

| | tt | slow_cold | fast_hot | ss_hot_low | ff_cold_high | fast_hot, 1.6 V |
|---|---|---|---|---|---|---|
| CMFB, both phases | 58.3 deg at 360 kHz | 61.4 deg at 285 kHz | 56.0 deg at 449 kHz | 55.5 deg at 471 kHz | 59.9 deg at 280 kHz | 55.6 deg at 442 kHz |
| integrator, differential | 72.0 deg | 72.8 deg | 72.1 deg | 72.3 deg | 71.7 deg | 72.3 deg |
| integrator, common mode | 55.7 deg | 54.6 deg | 57.9 deg | 55.8 deg | 56.1 deg | 57.6 deg |

The second command of `make crossings` runs the function bench at fs, −40 C, 2.0 V with high R and C, where the folding nodes rang at 24 to 31 MHz and the run did not finish in 40 minutes before the start-up repair. It finished with 0.263% of error on the netlist of commit 814a26f. With the logic writing the DAC to cancel +10 mV (`signoff sim runs/recorded.toml fn --corner fs_cold_high --samples 0`, commit 3b9d5df, 3.7 min) it reads 0.332% of error, the output common mode 5.2 mV under vdd/2 and the word 0xDF8 on the pins.

The same crossings over six seeds, with the chop bench, are rows of the configuration (gain, offset, ripple and output common mode at fast_hot with vdd = 1.6 V, and gain and function at ss_hot_low). The ripple at fast_hot with vdd = 1.6 V misses on one seed and stands in the pending list.

## Ripple at fast_hot with a 1.6 V supply

The row ripple_fast_hot_low misses on sample 1 of the whole signoff run of commit 814a26f (12.06 uV against 10). Its output was plotted and read. After a power-up swing of about −650 mV in the first 20 us the loops settle within 0.25 ms, and from then on the output carries a steady exponential triangle of 2.4 mV peak to peak at 50 kHz, each half rising with the main loop's time constant of about 5 us. That is the shape of an offset current that the ripple loop leaves uncancelled, not of charge at the chopper edges, so the ripple loop's gain at this corner is what falls short. The other five samples read 0.34 to 5.06 uV.

The integrating amplifier was then run alone by the integrator bench (`signoff sim signoff/novrip.toml integrator --corner tt,slow_cold,fast_hot,ss_hot_low,ff_cold_high --samples 0`, biased from the bias block, with the same at fast_hot and `--at vdd=1.6`). On the netlist of commit 5493874 its DC gain was 79.2 to 85.3 dB at tt, slow_cold, fast_hot and ff_cold_high, 54.7 dB at ss_hot_low and 43.0 dB at fast_hot with 1.6 V, against the 72 dB that the plan's ripple-loop budget asks for. Its PMOS cascodes sat in triode there. After the repair (commit bdfdcd5, see Design failures) the same runs read:

| | tt | slow_cold | fast_hot | ss_hot_low | ff_cold_high | fast_hot, 1.6 V |
|---|---|---|---|---|---|---|
| integrator gain | 85.5 dB | 82.3 dB | 83.8 dB | 78.5 dB | 84.7 dB | 75.9 dB |
| integrator output common mode | 0.840 V | 0.804 V | 0.930 V | 0.915 V | 0.816 V | 0.901 V |

`signoff sim signoff/novrip.toml chop --corner fast_hot --at vdd=1.6 --samples 2` on commit bdfdcd5 (extracted transconductor) then read a ripple of 0.13 uV on sample 1 (12.06 uV before) and 0.94 uV on sample 2 (5.06 uV before), with offsets of 1.01 and 1.31 uV and settling in 0.30 and 0.64 ms. The same netlist at tt and slow_cold over two samples (`--corner slow_cold,tt --samples 2`) read offsets of 0.46 to 1.06 uV, ripple of 0.38 to 0.72 uV, and settling of 0.38 and 0.74 ms at tt and 0.48 and 0.94 ms at slow_cold, so the slow_cold settling margin is unchanged.

## bias_ok release (DR25)

`signoff sim signoff/novrip.toml startup --corner tt,slow_cold,fast_hot,ss_hot_low,ff_cold_high --samples 0` on commit d0d6a5b (the cascoded bias core and the headroom leg, extracted transconductor, nominal draw):

| ramp | | tt | slow_cold | fast_hot | ss_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|
| 1 us | bias at release | 99.7% | 101.3% | 98.9% | 99.2% | 100.2% |
| 1 us | start-up time | 51.1 us | 93.1 us | 33.1 us | 49.1 us | 51.1 us |
| 1 ms | bias at release | 98.0% | 95.2% | 98.4% | 98.6% | 97.4% |
| 1 ms | release time | 659 us | 686 us | 659 us | 869 us | 536 us |

On the 1 ms ramp the release times put the leg's threshold at 1.07 to 1.39 V of supply, at least 0.21 V below the lowest final supply. The row runs at the nominal draw only. The bias block alone over eight seeds (Design failures, bias notes) released at 93.0 to 99.0% on the 1 ms ramp. Before the repair the same bench read 0.0005 to 1.7% on the 1 ms ramp. The supply current at tt rose from 182.2 to 189.2 uA, of which the leg and its half-current reference take about 6 uA. `signoff sim runs/recorded.toml chop --corner slow_cold --samples 2` on the same commit read settling in 0.18 and 0.52 ms (0.48 and 0.94 ms on bdfdcd5), offsets of 1.63 and 0.16 uV and ripple of 1.45 and 0.90 uV.

## PSRR floor (DR30)

`make psrr_floor` runs the PSRR bench at tt at reltol 1e-4 and 1e-5. During the repairs (an intermediate netlist, schematic transconductor) the offset shift was 7.26224 nV against 7.26218 nV, a difference of 0.05 pV, so the shift is not the solver's noise. The bench prints its own floor beside the figure, the larger of that solver error and the drift between two quiet windows.

Repeated on the netlist of commit 47aa7f1 with the extracted transconductor (`make psrr_floor CORNER=tt`, 6.4 min): the offset shift for the 100 mV supply step is 5.80 nV at reltol 1e-4 and 5.70 nV at 1e-5, a difference of 0.10 nV. The PSRR reads 144.7 dB and 144.9 dB.

## Offset drift (DR31)

`make drift` runs one 10.4 ms chop record at fast_hot (`benches/drift.sp`, nominal draw, extracted transconductor, commit 814a26f) and reads the offset in each millisecond after power-up:

| ms | 1 | 2 | 3 to 8 | 9 and 10 |
|---|---|---|---|---|
| offset | 0.628 uV | 0.29612 uV | 0.29612 uV | 0.29613 uV |

From the second millisecond on the offset moves by 8 pV in all, so no slow path (the summing nodes' common mode of DR9, leakage at 125 C) walks the offset within 10 ms at this corner. No seeded draw was run.

## Mismatch sweep

The chop bench over 30 fixed-seed mismatch samples at tt and 10 at each of slow_cold and fast_hot, with the extracted transconductor as Gm1 and Gm2, run as `signoff sim runs/recorded.toml chop --corner C --samples N` for the three corners side by side (4, 2 and 2 jobs), which is what `make sweep` runs one corner after another. Each sweep took 23 to 25 minutes of wall time on this machine's 8 cores. The tables are printed by `python3 -m measure.sweep` over the three run folders; the output common mode's figures are read from the same records' out_cm_mv, because the configuration of recorded runs has no row for it.

On commit 6e567d8, the present circuit:

| Corner | Samples | Offset worst (uV) | Offset mean | Offset sigma | Ripple worst (uV) | Ripple mean | Ripple sigma |
|---|---|---|---|---|---|---|---|
| tt | 30 | 2.21 | 0.781 | 0.589 | 4.04 | 1.69 | 1.07 |
| slow_cold | 10 | 2.32 | 0.956 | 0.613 | 4.52 | 1.82 | 1.26 |
| fast_hot | 10 | 2.22 | 1.04 | 0.661 | 4.2 | 1.87 | 1.26 |

Every row that the run judges is met at every sample: gain 39.853 to 40.090 dB (39.7 to 40.3), offset at most 2.32 uV (15), ripple at most 4.52 uV (10), settling at most 0.78 ms (1) and the offset_5uv stretch row at most 2.32 uV (5). The ripple limit lies more than six sigma above the mean at each corner; the ripple is a magnitude and not normally distributed, so that figure is only a guide. The output common mode lies from −4.9 to +2.5 mV of vdd/2 at tt (mean −2.15, sigma 1.59 mV), −1.8 to +2.8 mV at slow_cold (mean 0.59, sigma 1.48) and −7.0 to −2.9 mV at fast_hot (mean −4.82, sigma 1.34), against the ±15 mV of our own row.

The first sweep, on commit 25c6158, gave the same offset and ripple to within 0.04 uV (worst ripple 4.08, 4.53 and 4.20 uV, worst offset 2.21, 2.32 and 2.22 uV) and met every row it judges, but its output common mode spread with a sigma of 4.2 mV at tt (mean −1.07) and read +12.5 mV at tt sample 29, 2.5 mV inside the ±15 mV row. The common-mode feedback's integrating path and half-supply divider were enlarged for that (see Design failures, "Output common mode 12.5 mV off at one mismatch seed"), and the sweep was repeated on the new netlist.

## Simulation cost of the DAC logic

Scratch runs of the chop deck cut to 0.2 ms at tt (the deck and cells that `signoff sim signoff/novrip.toml chop --corner tt --samples 0` wrote at commit 677b95f, run by hand with signoff's start-up file, two to four at a time on the 8 cores; ngspice's `rusage all`). Every variant took 3881 to 3919 accepted steps and 15 775 to 16 778 Newton iterations, so the time is the cost of each iteration.

| variant | analysis time | device evaluation |
|---|---|---|
| as committed (Sparse 1.3) | 76.5 to 78.9 s | 56.2 to 57.7 s |
| KLU | 61.2 s | 46.3 s |
| the DAC's NAND multiplexers of the sign stage only replaced by transmission gates | 57.8 s | 43.1 s |
| all 25 multiplexers as transmission gates | 43.9 s | 33.2 s |
| all 25 multiplexers as transmission gates, KLU | 34.1 s | 25.4 s |
| the DAC's logic replaced by ideal sources (not a design; for scale) | 22.6 to 24.5 s | 17.2 to 18.9 s |
| device bypass (bypass=1) | 48.2 s | 31.7 s |

The whole 2 ms chop run at tt (`signoff sim signoff/novrip.toml chop --corner tt --samples 0`): 13.9 min of CPU at 677b95f; 7.8 min with the transmission-gate multiplexers; 6.3 min with them and KLU, commit 4b25baa. All three printed gain 39.989 dB, offset 0.15448 uV, ripple 0.013239 uV, settling 0.08 ms and output common mode −2.1409 mV. With bypass=1 and KLU the same run took 6.4 min but printed offset 0.24852 uV, ripple 0.36743 uV and settling 0.54 ms, and the stability, loops and noise benches read a loop gain of 1.6·10⁻⁸ and a noise of 6·10¹⁴ nV/rtHz, so bypass is not used.

The DAC logic bench (`signoff sim signoff/novrip.toml dac_logic --corner C --samples 0`, schematic, the netlist of 4b25baa): all 1024 input words on the DAC alone, 22 leg drives each.

| corner | wrong legs | worst leg from its rail |
|---|---|---|
| tt | 0 | 0.39% of vdd |
| slow_cold | 0 | 0.46% of vdd |
| fast_hot | 0 | 0.36% of vdd |
| ss_hot_low | 0 | 0.56% of vdd |
| ff_cold_high | 0 | 0.27% of vdd |

## CI time

`.ci/run` on a clean clone of commit 913cb34 (an empty HOME, CI=true, no standard input, a read-only copy of the shared folder beside it) exited 0 in 65 min 20 s of wall time and 436 min of CPU on this machine's 8 cores: 371 measurement tests with 4 listed misses, `signoff run signoff/novrip.toml` (SIGNOFF OPEN, 38 of 40 rows, the two unmet ones in the pending list; spec check 3552 s, faults 311 s) and `signoff run signoff/transconductor.toml` (SIGNOFF PASS). That is past the 40 minutes that CI aims at. The landing run of the commit before these changes took 6241 s, and the clean-clone run of dc7c74b 94 min of wall time and 675 CPU-min. The changes between them are in Bench and measurement repairs, "Deck windows and time steps": a chop run took about 6 CPU-min against 8.4, a function run at ss_hot_low 5.4 against 7.9, a PSRR run 5.4 to 10.1 against 9.0 to 14.2, a model run 7.5 against 10.5, and the 1 us ramp's start-up run 1.3 to 2.4 against 5.2 to 8.9. Read from the run folders' times, the novrip run's 427 CPU-min split into 175 for 30 chop runs, 71 for 12 function runs, 68 for 9 model runs, 70 for 12 start-up and 6 PSRR runs, and 43 for the rest. The rows of the specification, at its three corners and our three crossings, take about 296 of them, about 41 minutes at this run's parallelism of 7.2, and the rows of our own about 131.

`.ci/run` on a clean clone of commit a877be5, started the same way, passed in 29 min 49 s of wall time and 193 min of CPU, with the same results table and the same verdicts as the run of 7588a69 below. The difference of 53 CPU minutes between the two runs of the same benches is this machine's own spread, so the CI's cost is best read as 190 to 250 CPU minutes, about the plan's 200. On a 2-core machine that is 95 to 125 minutes, an estimate that was not run.

`.ci/run` on a clean clone of commit 7588a69 (an empty HOME, CI=true, no standard input, a read-only copy of the shared folder beside it) passed in 37 min 10 s of wall time and 246 min of CPU on this machine's 8 cores: 275 measurement tests and one expected failure, `signoff run signoff/novrip.toml` (SIGNOFF PASS, 36 rows and 3 planted faults) and `signoff run signoff/transconductor.toml` (SIGNOFF PASS). That is 7 minutes past the 30 minutes that CI aims at and 46 minutes past the plan's 200 CPU minutes. Against the run of c19490d below, the function runs cost about 60% more each with the DAC acting (11 runs), and the model bench (9 runs and 9 more for its fault), the DAC bench (5 runs) and the logic's bench and flow are new. On a 2-core machine it would take about two hours, an estimate from the CPU time that was not run.

`.ci/run` on a clean clone of commit c19490d (an empty HOME, CI=true, no standard input, a read-only copy of the shared folder beside it) passed in 25 min 33 s of wall time and 183 min of CPU on this machine's 8 cores: 142 measurement tests, `signoff run signoff/novrip.toml` (SIGNOFF OPEN, with every failure in the pending list) and `signoff run signoff/transconductor.toml` (SIGNOFF PASS). A chop run at tt took 6.3 min on commit 4b25baa, against 13.9 min before the DAC's logic was changed (see Simulation cost of the DAC logic). On a 2-core machine it would take about 95 minutes, an estimate from the CPU time that was not run. The same run on commit 86a3af3, the commit before, took 26 min 53 s and gave the same novrip figures, but exited 2: the transconductor's noise bench read 2.99·10¹¹ nV/rtHz at slow_cold, its operating point at a rail (see Design failures, "Noise bench of the transconductor at a rail").

`.ci/run` on a clean clone of commit 814a26f (an empty HOME, CI=true, no standard input, a read-only copy of the shared folder beside it) passed in 47 min 45 s of wall time and 326 min of CPU on this machine's 8 cores: 116 measurement tests, `signoff run signoff/novrip.toml` (SIGNOFF OPEN, with every failure in the pending list) and `signoff run signoff/transconductor.toml` (SIGNOFF PASS). That is past the 30 minutes that CI aims at and past the plan's 200 CPU minutes. The five corners of the function, start-up and PSRR rows, the 36 chop runs (18 of them for rows of our own) and six function runs at ss_hot_low make most of it. On a 2-core machine it would take about 165 min, over the 120 minutes that a CI run may take, an estimate from the CPU time that was not run.

A clean-clone run of `.ci/run` on commit d0d6a5b, started the same way, had not finished after two hours on this machine, where each chop run took about 20 CPU minutes against 6 to 9 before. The rows it had finished were all met: over six seeds, offset at most 1.82 uV, ripple at most 3.84 uV and settling at most 0.74 ms at tt, slow_cold and fast_hot; ripple at fast_hot with 1.6 V at most 3.69 uV; function at most 0.67% at the five corners; local loops at least 54.5 deg; start-up at most 93.1 us with bias_ok releasing at 95.2 to 101.3%; noise at most 41.4 nV/rtHz. Its verdict was not reached, so no CI time is recorded for it.

## Python model against the transistors (DR5)

The model bench (`python3 -m model.bench`, bench model of `signoff/novrip.toml`) simulates the whole circuit with the choppers held in each phase and rrl_en low, and reads the model's parameters from it at the run's own corner and seed. The offset current of each phase is gm2 times the held feedback voltage, gm1 and gm2 come from the open-loop gain and the loop gain at 1 kHz over the Miller capacitance, and the capacitors are simulated alone with the sizes that the run's netlist gives them. The integrator's offset, its gain and Gm5 come from the same whole-circuit deck with the hold released and a 1 kOhm servo around the integrator. The bench then runs the chop deck cut to 0.3 ms with rrl_en low, where the ripple is hundreds of microvolts, and measures it as the chop bench does. Both decks draw the same mismatch as the chop bench at the same seed: over ten seeds at tt the model's gain matched the chop sweep's to within 0.006 dB.

`signoff sim signoff/novrip.toml model --corner tt,slow_cold,fast_hot --samples 3 -j 8` on the tree of commit 971171b (schematic, with the extracted transconductor); the parameters and the model's figures come from the model, the gains and ripples marked transistor from the bench's own transients (held: the chop deck cut to 0.3 ms with rrl_en low; running: the chop deck up to its bridge step, over its offset window, referred by the held run's gain). The records are kept in `tests/cases/model/`.

| Corner, sample | gm1 (uS) | gm2 (uS) | Cm (pF) | Ios (nA) | Vos_int (uV) | Summing term (uV) | x | k | Model gain (dB) | Transistor gain (dB) | Model held ripple (uV) | Transistor held ripple (uV) | Held error (%) | Model running ripple (uV) | Transistor running ripple (uV) | Running error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 190.0 | 189.3 | 9.843 | 64.2 | 52.4 | −17.6 | 0.900 | 0.796 | 40.02 | 40.007 | 214.2 | 216.9 | 1.24 | 0.359 | 0.357 | 0.6 |
| tt 2 | 202.8 | 202.2 | 9.844 | −447.6 | 33.9 | 0.9 | 0.965 | 0.774 | 40.01 | 40.006 | 1472.7 | 1487.5 | 0.99 | 0.403 | 0.417 | 3.4 |
| tt 3 | 223.1 | 223.0 | 9.844 | 250.4 | −44.0 | −13.9 | 1.065 | 0.740 | 40.00 | 39.994 | 802.8 | 810.8 | 0.98 | 0.653 | 0.182 | 258.0 |
| slow_cold 1 | 146.4 | 145.7 | 11.008 | 31.8 | 94.2 | −65.3 | 0.615 | 0.891 | 40.02 | 39.975 | 101.1 | 97.8 | 3.45 | 0.266 | 0.252 | 5.8 |
| slow_cold 2 | 161.2 | 160.5 | 11.010 | −358.5 | 37.5 | −8.8 | 0.682 | 0.869 | 40.01 | 39.989 | 1130.8 | 1034.0 | 9.36 | 0.313 | 0.416 | 24.8 |
| slow_cold 3 | 183.7 | 183.7 | 11.010 | 234.7 | −66.7 | −19.9 | 0.782 | 0.836 | 40.00 | 39.979 | 725.7 | 671.4 | 8.09 | 0.863 | 0.584 | 47.8 |
| fast_hot 1 | 232.0 | 231.4 | 8.737 | 95.3 | 24.8 | −11.1 | 1.244 | 0.680 | 40.01 | 40.006 | 325.2 | 328.4 | 0.98 | 0.170 | 0.044 | 282.2 |
| fast_hot 2 | 242.4 | 241.8 | 8.738 | −534.6 | 28.5 | 5.6 | 1.303 | 0.662 | 40.00 | 40.003 | 1795.5 | 1811.1 | 0.86 | 0.453 | 0.352 | 28.9 |
| fast_hot 3 | 259.1 | 259.0 | 8.738 | 267.1 | −29.0 | −12.3 | 1.395 | 0.634 | 40.00 | 39.997 | 873.0 | 880.6 | 0.86 | 0.546 | 0.223 | 144.2 |

The model_ripple row (at most 20%) is met at every point, at most 9.36% at slow_cold sample 2, where the model reads high in two of three samples as on the first circuit. The model_ripple_running row (at most 20%) is met at three points and missed at six (pending list). Vos_int is the integrator's offset with its inputs' common mode held at ref_in, and the summing term is I/(4·f·Cs) of the summing nodes' DC current at the running transient's level; the model's integrator term is 8/π² of their sum over gain·k. Every seed whose Vos_int is negative reads high (48 to 258%), and the seeds that meet the row all have a positive Vos_int, so some term of the integrator or of CH4 that the held deck cannot see, such as CH4's charge injection, is still left out. One model run at tt took about 6 min of wall time beside six other simulations on the eight cores: held deck 46 to 49 s, held chop 62 s, running transient 225 to 242 s.

`tests/test_model_records.py` judges the model on these nine records without a simulation: the held row at every record, the summing term where Vos_int alone misses (slow_cold sample 1: 242% high without it, 5.8% with it), and a factor of two in Vos_int, gm2, β or Cm at the three records that meet the running row. Each of these is caught but twice Cm, which halves x from about 0.9 and moves k, and the ripple with it, by only 17 to 19%; that case, the running row at every record, and the check that L leaves under 5% of the held ripple (8 to 15% at sample 2 of each corner, where Ios is largest) stand as listed misses. L is 88 to 94 dB over the nine records. The model's time constant τ is 16.2 to 16.6 us at tt, where the plan asks for at most 40 us, and the chop records do not settle with it. On the first circuit's records (commit 6e567d8), at the largest held ripple (tt seed 8) the envelope of the input-referred ripple fell from 1164 to 99 uV between 20 and 80 us after power-up, an e-folding time of 24 us, and then followed a slower tail, whose e-folding time grew from 90 us to over 300 us and which the model does not carry. That tail sets the chop bench's settling. The tests therefore only check that no record settles sooner than τ·ln(held ripple/2 uV) allows, with the match within a third as a listed miss. See Design failures, "Ripple loop slower than its time constant".

## Ripple-loop gain through the model

With L at 88 to 94 dB the held ripple over L is under a tenth of a microvolt and cannot show beside the integrator's term. `make gm5_cut` runs the model bench at tt, samples 1 and 2, on a copy of the tracked files (netlists, decks and model as in commit 913cb34) with `tests/cases/runs/gm5_cut.patch`, which makes Gm5's degeneration 40 times longer. gm5 fell from 8.42 to 0.360 uS (sample 1), L from 91.8 to 64.4 dB, and τ from 16 to 379 us. The parameters and the model's ripple come from the model, the ripples marked transistor from the bench's transients:

| Sample | L (dB) | Model held ripple over L (uV) | Model integrator term (uV) | Model running ripple (uV) | Transistor running ripple (uV) | Same sample, drawn Gm5 (uV) | Transistor settling (ms) |
|---|---|---|---|---|---|---|---|
| 1 | 64.4 | 0.082 | 0.269 | 0.352 | 6.45 | 0.357 | 1.22 |
| 2 | 64.2 | 0.94 | 0.344 | 1.28 | 0.759 | 0.417 | 0.46 |

At sample 2 the transistors' ripple rose by 0.34 uV with L, and the model's held-ripple term, added at its worst phase to the integrator's, rose by 0.94 uV, so the model reads 68% high there: either the two terms do not add at their worst phase, as the model adds them, or the held ripple over L is read too large; this run does not tell which. At sample 1 the running transient had not settled by its window (1.22 ms against the window's start at 1.2 ms, with τ at 379 us), so its 6.45 uV is the loop still settling and says nothing of L. The held ripple with the loop held was met within 0.9% at both samples, as with the drawn Gm5.

## Model offset and ripple over 1000 seeds

`make model_spread` runs the model bench over 10 seeds at each corner and then `python3 -m model.spread --count 1000` over the three run folders. The spreads are those of the model bench's own runs: the sigma about zero of the chopped offset current, of the unchopped offset current (the mean of the two phases) and of Vos_int, each drawn from a normal distribution with a fixed generator seed, with every other parameter at its mean over the runs. The simulations were run as `signoff sim signoff/novrip.toml model --corner C --samples 10 -j 2` on the working tree of 2026-12-22, the command that the target runs, and the table was printed by the target's second step over those folders. All figures come from the model.

| Corner | Runs | σ Ios chopped (nA) | σ Ios unchopped (nA) | σ Vos_int (uV) | Offset worst (uV) | mean | σ | 99% | Ripple worst (uV) | mean | σ | 99% |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 355 | 0.106 | 180 | 2.49 | 1.19 | 0.338 | 2.18 | 6.06 | 1.5 | 1.11 | 4.96 |
| slow_cold | 10 | 290 | 0.131 | 201 | 3.64 | 1.63 | 0.523 | 3.16 | 6.03 | 1.49 | 1.1 | 4.94 |
| fast_hot | 10 | 420 | 0.117 | 166 | 2.23 | 1.04 | 0.312 | 1.95 | 6.53 | 1.62 | 1.19 | 5.34 |

Every drawn seed stays under the offset row's 15 uV and the ripple row's 10 uV. The ripple is set by Vos_int, whose sigma over these ten whole-circuit seeds (166 to 201 uV) is above the plan's 0.15 mV and the 0.127 mV of the integrator's own bench over six seeds. Ten seeds give that sigma to about ±22%. The offset is a worst-case sum of its terms, and the gap charge's term (0.7 to 1 uV, from the one-sigma charge of the recorded gap-charge run, not simulated here) is most of it.

## Offset DAC transfer by its equations

`make model_dac` (`python3 -m model.dac`) evaluates the correction code·2^(3 − gain)·vdd·R2/(512·Rdac·100) of the offset DAC's design equations, with R2 of 11 units and Rdac of 19.5, for every code, sign, gain and enable (1024 words) at 1.6, 1.8 and 2.0 V. These are the equations only, not a simulation.

| vdd (V) | dac_gain | Full scale (mV) | Step (uV) |
|---|---|---|---|
| 1.8 | 0 | 9.995 | 158.7 |
| 1.8 | 1 | 4.998 | 79.33 |
| 1.8 | 2 | 2.499 | 39.66 |
| 1.8 | 3 | 1.249 | 19.83 |
| 1.6 | 0 | 8.885 | 141.0 |
| 2.0 | 0 | 11.11 | 176.3 |

At every supply and gain the signed transfer is monotonic, the two signs are exact mirror images, and the 130 words with code 0 or dac_en low give exactly zero.

## Circuit fault through the model

`tests/faults/r1_nine_units.patch` gives R1 a ninth unit in parallel beside its branch of one and a nineteenth unit, the count that the divider would need without the DAC. On a copy of the tracked files with the patch applied (`build/runs/r1_fault`; netlists, decks and model as in commit 913cb34), `signoff sim signoff/novrip.toml model_gain --corner tt,slow_cold,fast_hot --samples 3` failed the model_gain row at all nine points; the nominal figures are the clean-clone CI run's of the same commit. All figures come from the model on the schematic with the extracted transconductor.

| Corner | Model gain, nominal (dB) | Model gain, faulted (dB) | β nominal | β faulted |
|---|---|---|---|---|
| tt | 40.00 to 40.02 | 40.91 to 40.92 | 0.00999 to 0.01000 | 0.00900 to 0.00901 |
| slow_cold | 40.00 to 40.02 | 40.90 to 40.92 | 0.00999 to 0.01000 | 0.00900 to 0.00901 |
| fast_hot | 40.00 to 40.01 | 40.91 | 0.00999 to 0.01000 | 0.00900 to 0.00901 |

In the same CI run `signoff run`'s fault check caught it through model_gain, at 40.90 to 40.92 dB over the nine points. The model bench's ripple rows are not run by this fault, because model_gain is a bench of its own.

## Function bench with the configuration logic

The function bench runs novrip_control in ngspice's d_cosim (Icarus, built by `make rtl` into build/rtl/). The bench acts as the chip's SPI master at 10 MHz and writes one frame, 0xDF8, at 120 us. That frame keeps the ripple loop on and sets the DAC to code 63, gain 0 and sign 0, which cancels the bridge's +10 mV imbalance at 1.8 V (each bridge resistor is 0.56% off 5 kOhm, so the imbalance follows the supply). The full-scale 1 kHz signal starts at 0.3 ms and the window runs from 0.6 to 1.6 ms. Each corner ran once on the schematic, with the extracted transconductor, in the clean-clone CI run of commit 913cb34 (the function rows at the nominal draw; `signoff sim signoff/novrip.toml fn --corner C --samples 0` runs the same deck):

| corner | error | delay | gain fitted to the signal | output common mode less vdd/2 | word on the pins |
|---|---|---|---|---|---|
| tt | 0.331% | 5.14 us | 39.98 dB | −2.46 mV | 0xDF8 |
| slow_cold | 0.397% | 7.11 us | 39.97 dB | +0.30 mV | 0xDF8 |
| fast_hot | 0.410% | 3.89 us | 39.99 dB | −5.07 mV | 0xDF8 |
| ss_hot_low | 0.707% | 3.87 us | 39.95 dB | −0.74 mV | 0xDF8 |
| ff_cold_high | 0.349% | 6.95 us | 39.98 dB | −4.21 mV | 0xDF8 |
| fs_hot_low | 1.365% | 3.94 us | 39.89 dB | −3.62 mV | 0xDF8 |

Over six seeds at ss_hot_low the same run read an error of 0.70 to 1.20%, a fitted gain of 39.90 to 39.97 dB (gain_ss_hot_low) and a common mode of −3.35 to +1.27 mV (function_common_mode_ss_hot_low). The bench at commit d77ec5b (balanced bridge, DAC pins tied) read 0.280% at tt; with the DAC on and 10 mV at the input the runs cost more after the frame.

The opposite imbalance (−10 mV, sign bit set, `--at offset_mv=-10`) gets no row. It would cost one more whole-circuit run in CI, and the sign is already shown at every corner by the DAC bench (both signs' full scale and monotonic steps) and by the DAC logic bench (every sign leg).

## Offset DAC with the feedback network

The DAC bench holds outp and outn at vdd/2 and reads v(fbp) − v(fbn), the correction at the input, for all 1024 input words (`signoff sim signoff/novrip.toml dac --corner C --samples 0`, schematic; figures from the clean-clone CI run of commit 913cb34, nominal draw):

| corner | zero (code 0 or dac_en low) | non-monotonic steps | full scale, worst of 4 gains and 2 signs |
|---|---|---|---|
| tt | 0.16 uV | 0 | −0.118% |
| slow_cold | 0.13 uV | 0 | −0.093% |
| fast_hot | 0.31 uV | 0 | −0.177% |
| ss_hot_low | 0.18 uV | 0 | −0.204% |
| ff_cold_high | 0.04 uV | 0 | −0.070% |
| fs_hot_low | 0.18 uV | 0 | −0.194% |

Over six seeds at each of the six corners the dac_zero row read 0.014 to 0.85 uV (fast_hot sample 5) in the same run, against its 2 uV.
