# Design failures

Each entry is a failure of the circuit or its layout met while designing, with its cause and the fix that is now in the netlist or layout. Repairs of benches and measurements are in Bench and measurement repairs. The figures come from simulations of the schematic at tt unless a corner is named. Entries of the first circuit were measured on block benches that have since been removed (see Integration and benches), so their figures can no longer be rerun as they stand.

## Core amplifier

**Folding sources at the edge of triode.** With F only 0.42 V below vdd the folding sources took signal current, so the main loop's unity-gain frequency fell to 23 kHz and its DC gain to 41 dB. The PMOS cascode bias resistor was lengthened to 300 um, which leaves about 0.6 V across the folding sources at tt.

**CMFB tail off by 17%.** Bias mirrors built from fingers of unequal width copied the current with a 17% error, which moved the output common mode by −65 mV. Every mirror now uses unit fingers and integer ratios (sinks at 4 uA, folding sources six times the control diode).

**Cascode mismatch left at DC.** With CH3 at the folding nodes, the PMOS cascodes' threshold mismatch was never chopped. The cascode sources, swapped between fp and fn at every edge, put a 50 kHz voltage on F, and the pairs' drain conductance turned it into a 50 kHz current that CH3 demodulated to DC. Three mismatch seeds gave −440, −252 and +20 uV of input offset with no ripple loop. The chopper now sits at the branches' drains (op and on), so folding source, cascodes and sink of each branch are chopped together, and CH3L is no longer needed. The same seeds give −2.4, +0.2 and +2.7 uV.

**Start-up circuit stuck on.** A weakened start-up sense device never released the start-up pull-down, so the bias ran at 147 uA and the outputs sat at a rail. The sense device went back to W = 1 um, L = 1 um with a weak LVT pull-up.

**Output stage starved at slow_cold.** A 35 uA load at tt left only 23.8 uA at slow_cold, under the 25 uA that the output swing needs. The load mirror ratio went to 7.5, which gives 40.6 uA at tt and 27.9 uA at slow_cold.

## Clock driver, feedback network and DAC

**Clock driver leaking at fast_hot.** pfet_01v8 at L = 0.15 um leaks about 0.23 uA per um of width at ff and 125 C, so the clock driver drew 3.9 uA there. Every pfet in the driver is now 0.18 um long, which brings it to 0.27 uA.

**d and db crossing too high or too low.** Taking the latch feedback from the final outputs made d and db cross at 0.75·vdd, and a first fix let the crossing fall to 0.47·vdd at slow_cold. The feedback now comes from the NAND outputs and the driver pfets are wider (W = 8 um), which holds the crossing between 0.56 and 0.68·vdd at every corner.

**R1 with a one-unit DAC resistance.** Making the DAC's injection resistance one unit (so that R1 of 8 units plus the DAC makes the 9 units of the plan) needs a DAC source resistance under about 80 Ohm to hold the gain within 0.1%, and a 10 uA ladder sags by about 25% under 5 uA of load. The DAC's own ladder resistance of about 175 kOhm is now the injection resistance, and R1 is 8 units in parallel with a branch of one unit in series with 19 in parallel, which gives a gain of 100.014 by count.

**DAC code 0 set by the switches.** With leg switches of equal width, the code-0 output depended on the nfet and pfet strengths, worth about 15 uV at the input (estimated). The top three legs' switch widths now halve down the ladder.

**DAC steps wrong at 1.6 V.** Scaling the deep legs' switches by length made the smallest step 9.6% low at 1.6 V. The top legs are scaled by width and the rest use W = 1 and 2 um.

**Mixed resistor widths drifting over corners.** Elements of w = 4 um beside w = 2 um moved differently at the resistor corners, so code 0 drifted by 2 uV and the correction by 8.9% at slow_cold. Every wide element is now two w = 2 um elements in parallel.

**DAC mismatch at code 0.** Resistor mismatch gave 0.9 to 3.2 uV at code 0 over six seeds. The top two ladder stages now have four times the area, and the same seeds give 0.2 to 1.8 uV.

**DAC logic that made CI time out.** The DAC's select and sign multiplexers were three NAND gates each (25 of them, 300 of the whole circuit's 685 transistors). In every whole-circuit transient the static decode logic took more than half of ngspice's device-evaluation time, though its inputs never move: on 0.2 ms of the chop deck at tt, 76 s with the NAND multiplexers, 44 s with transmission-gate multiplexers and 23 s with the logic replaced by ideal sources (scratch runs of the same deck, two to four at a time on the 8 cores). A clean-clone CI of the commit before took longer than the two hours that a CI run may take. Each multiplexer is now a pair of transmission gates (100 transistors in all), and the transient benches solve with KLU; a 2 ms chop run at tt takes 6.3 min instead of 13.9 with the same five figures to the last printed digit. A new row of our own, dac_logic, checks every one of the 1024 input words on the DAC alone at the five corners, because the gates pass levels through up to three of them before an inverter restores them. ngspice's device bypass (bypass=1) was tried first and not kept: it cut the chop run at tt to 6.4 min with KLU, but moved the ripple from 0.013 to 0.37 uV and the settling from 0.08 to 0.54 ms, and the AC benches then read a loop gain near zero.

## Ripple reduction loop

**Integrator CMFB with no tail current.** The CMFB pair's drains went straight into an NMOS diode with nothing sourcing current, so the tail was off and the integrator outputs sat at vdd. A PMOS mirror now feeds the diode that sets the tail.

**Long devices with no model.** Every L = 100 um device failed with "could not find a valid modelname", because the kit's continuous models end at L = 20.2 um. Long devices are now series stacks of L = 20 um devices.

**Operating point failing at slow_cold.** nfet_01v8 at W = 0.42 um, L = 20 um fails BSIM4's parameter check at ss (Pclm not positive). The pseudo-resistor nfets are now 18 um long.

**Ripple floor of 2.1 uV at fast_hot.** With the integrator's output common mode equal to its input's, a higher ncas pushed the NMOS cascode on the low output side into triode. A separate output reference, 0.12 V above the input's and made by a poly level shift, fixed it.

**Gm5 short of its full scale.** With 1.1 uA tails and little headroom, Gm5 reached only 1.93 uA against the 2 uA it needs. It now has tails of about 1.75 uA and an LVT pair of W = 8 um, L = 0.5 um, and reaches 2.7 to 3.1 uA.

**Integrator slowed by a high start.** Summing nodes started high drove the input pair into triode and slowed the loop. ncas was raised to give the pair 0.24 V instead of 0.18 V, and the hold resets the summing nodes at power-up.

**Integrator at its PMOS edge at fs, hot, 1.6 V.** The integrator's output reference sat a fixed poly shift above its input reference, and both that reference and the NMOS cascode gate (long diodes) rise when hot. At fs, 125 C, 1.6 V the outputs reached 0.968 V, at the PMOS cascodes' edge of a window only 0.15 V wide, and the gain read 67.2 dB against our own 72 dB row. The output reference is now the midpoint of two followers, one of the NMOS cascode gate and one of the PMOS cascode gate, which mark the edges of the window where both cascodes stay saturated, and the NMOS cascode diodes are shorter (L = 10 um), which widens that window to 0.26 V. The gain reads 74.7 to 77.6 dB there over six seeds. The shorter diodes cost the integrator's common-mode loop about 3 degrees and the higher output common mode 1.5 more (50.8 degrees at tt, 49.1 at ss, −40 C, 2.0 V).

**Ripple loop's slow tail.** The hold releases the integrator's summing nodes at the integrator output's common mode (0.59 V at 40 us at tt), and they then creep to the pseudo-resistors' rest level (0.79 to 0.91 V) with a time constant of 190 to 400 us, 2(Cs + Cint) over the summing nodes' common-mode conductance. The pseudo-resistors' mismatch turns that creep into a differential current that the loop must null, so the ripple follows it: at tt sample 2 its envelope falls from 41.9 to 12.3 to 2.5 uV between 0.1 and 0.4 ms. This is the 90 to 300 us tail of the settling records. The settling row is met with it (0.6 ms at worst at tt in the recorded runs), so the circuit is left as it is. A hold that ties the summing nodes to ref_in, their rest, in place of the integrator's outputs was tried on a scratch copy of commit 22389de (`signoff sim` of the chop bench at tt, slow_cold and fast_hot, samples 1 and 2): every settling figure came out as before to the digit (0.6, 0.72 and 0.54 ms at sample 1), and offset and ripple within 0.5% of the clean-clone CI run of dc7c74b. So the release level does not set the tail, and its cause is still open; the circuit is left as it is.

## Ripple budget

**Ripple larger than the review's estimate.** The integrator 2 mV off gave 23.5 uV of ripple against the 16 uV that 0.81·Vos_int/100 predicts. The loop nulls the triangle that Cs sees, which the closed main loop has already shrunk by k ≈ 0.69, so the output triangle is Vos_int/k. The ripple budget takes 0.81·Vos_int/(100·k).

## Crossings of the ranges

**Folding sources near triode at hot, low supply.** The constant-gm bias raises every current with heat and low-R passives. At ff and ss, 125 C and 1.6 V the narrow folding sources (two fingers a side) reached a Vdsat of 0.65 V, while the PMOS cascode gate, a fixed resistor drop from vdd, moved the wrong way with the same current. The folding sources sat 50 to 100 mV from triode and the held loop gain fell from 48.7 dB at tt to 34.3 dB, which left the gain at 39.71 to 39.76 dB. The folding sources now have 26 fingers against the control diode's 4, the PMOS cascode gate comes from three folding-source fingers in series at six times their current density, so it follows their Vdsat, and the cascodes are twice as long. The held loop gain at ff, 125 C, 1.6 V is now 48.8 dB.

**Output common mode 70 to 130 mV high.** The CMFB's sense device must carry the folding sources' demand divided by the mirror ratio, which never equals its tail current, and its degenerated gm of about 7 uS turned that difference into 50 to 70 mV at cm. The feedback network, with the DAC's resistors held at vdd/2, multiplied it by about 1.5 at the outputs. Matching the currents alone cannot hold a few millivolts, because the kit's models shift Vth with the finger count. A slow integrating path (a 50 nA pair, 5 pF and a degenerated sink into ctl) now removes the remaining error, with its zero a decade below the common-mode loop's crossover. A low cm still turns it off, so outputs that start at ground recover.

**Folding nodes ringing at 24 to 31 MHz with fast NMOS.** At ff away from 125 C and at fs, the bias start-up left its start node near 0.4 V, so the kick device stayed half on and rang with the core. The ring reached the folding nodes through pcas and ncas, with 90 to 170 mV at fp. The start-up sense device is now eight times wider (W = 8 um in two fingers), which holds start within 3 to 12 mV of ground. That alone holds the core: the bias netlist has only 20 fF of wire load at pcore and no added capacitor, and a 40 us start-up deck leaves fp ringing 1.0 mV peak to peak at ff, 27 C, 1.6 V and 0.49 mV at fs, −40 C, 2.0 V.

**Ripple at ff, 125 C, 1.6 V.** The residual ripple scales with the voltage that the integrator must hold to drive Gm5, and at low supply it reached 11.4 uV on one seed. Gm5's degeneration was halved (gm5 from about 3.3 to 6 uS) and its tails made a copy of the bias diode, which took that seed to 5.9 uV.

**Output common mode 12.5 mV off at one mismatch seed.** The first long mismatch sweep read the output common mode 12.5 mV off at tt sample 29 (sigma 4.2 mV), against our own ±15 mV row. Held-chopper operating points of 13 seeds (scratch decks) traced 3.3 mV of sigma at cm to the CMFB integrating path's pair (nfet 2/8) and mirror (lvt pfet 1/8), and 1.1 mV to the w = 0.35 um half-supply divider, and the feedback network multiplies an error at cm by 1.56 at the outputs. The pair and mirror are now 8/16 and the divider w = 0.7 um at twice the length, which leaves 1.2 mV of sigma at cm. The common-mode loop lost about 2.5 degrees (55.9 at tt, 53.4 at fast_hot, loops bench on commit 6e567d8).

**Integrator gain of 43 dB at ff, 125 C, 1.6 V.** With the extracted transconductor, ff, 125 C, 1.6 V still read 12.06 uV of ripple on sample 1. The integrating amplifier alone had 43.0 dB there (54.7 dB at ss_hot_low), because its PMOS cascodes sat in triode with 0.09 V across them: their gate sat a fixed 1.1 V below vdd and the load stacks needed more than 0.3 V. The loads now run at a quarter of that current density (fingers of 40/10), the cascode gate diode is wider and the output common mode sits lower, for 75.9 dB at that crossing and 0.13 uV of ripple on sample 1. The integrator's gain is a row of our own.

**Charge on the floating gates in the non-overlap gap.** Both input-chopper phases are open in each gap, so the pairs' gates float and keep the charge that the opening switches leave. Complementary switches, whose pfet carried about five times the nfet's charge and opened one inverter later, left 12 fC per gap (one sigma at fast_hot) and 0.9 mV across each pair. The switches are now NMOS only (W = 14 um, L = 0.15 um) with 0.5 pF MIM capacitors holding each gate. The error charge fell to 2.3 fC at fast_hot over ten seeds, and the whole circuit's worst ripple at fast_hot from 4.31 to 1.95 uV (schematic, before the core repairs above).

**bias_ok releasing early.** The ready flag follows the constant-gm core's start-up device, which lets go as soon as the core carries any current. On a 1 ms ramp that is at 0.4 to 0.6 V of supply, with the bias near a few percent of its final current. A release at a supply threshold does not fit the corners, because the core's current still rose about 15% per volt and a threshold built from device thresholds moves the wrong way at ff and at ss. The core is now cascoded, and bias_ok comes from a leg that needs more headroom than the core (see the bias notes below).

## Layout

**Tracks ending at the block's middle.** Tracks that stopped halfway left 35 nets in the extraction. Every track now spans the whole core.

**Gate contacts of short, multi-finger switches.** For L under 0.26 um with more than one finger, Magic's generator puts the gate contacts alternately at the top and the bottom, which left gates floating and broke the metal-1 minimum area. The switch row now has clock tracks on both sides.

**Via under the MIM capacitor.** The via onto the gate columns sat too close to the capacitor layer (capm.11). It moved 1.6 um below the capacitor.

**Clock coupling to one gate.** c1 coupled 1.17 fF into gate_a against 0.27 fF into gate_b. Shields on vss, clock tracks extended equally on both sides and columns of equal length bring it to 0.423 and 0.426 fF.

**Mirrored hold capacitor off its place.** The first mirrored hold capacitor sat 1.46 um from the mirror image of its twin, because cells were mirrored about their drawn bounding box while Magic places a cell by the fixed box that the MIM generator sets. Cells are now placed by that fixed box. The matching bench's device list showed it.

**Hold capacitors' contacts face to face.** Mirrored with their plate contacts facing each other across the 1.2 um gap, the capacitors broke capm.11, met3.2 and met3.3d. The mirroring was turned round so that the contacts face outward.

**Switch halves at twice their width.** The device generator's w is one finger's width, so the first switch halves came out at twice the intended 7 um each. The script now passes the finger width.

**Dummy switch out of line.** A one-finger dummy's cell origin differs from a two-finger half's, which put the dummies 0.155 um out of line with their row. The dummy's diffusion is now aligned with the halves'.

## Bias

**Bias that follows the supply.** The core's final current rose about 14% per volt at tt, because core_p1 and core_n2 see the supply as Vds, so a bias_ok released at 1.3 V of a ramp to 2.0 V found the bias about 10% low even with the core saturated. Both devices are now cascoded (core_n2 by an LVT device on ncas, core_p1 by an LVT device on a diode of its own). The core moves under 1% from 1.5 to 2.1 V, and a slightly wider core_p1 and a shorter degeneration keep every bias output within 0.3% of its earlier value at tt.

**Replica detector off by the finger count.** A quarter-size copy of the core, built from single-finger devices, was meant to set bias_ok's threshold just under the core's operating point. A one-finger nfet_01v8 carries 5.5% less than a quarter of the four-finger core_n1 at ss and 3 to 6% more at ff, so the threshold moved by about ±7% over corners and bias_ok stayed low at slow_cold and 1.6 V. The replica was dropped for the headroom leg of the entry below.

**Replica detector that never released.** A full-size copy of the core with a 2% longer degeneration put the threshold at 93 to 96% of the final current, but its own mismatch moves that threshold by more than the 4 to 7% left above it. At tt sample 1 bias_ok never rose, so the ripple loop never ran and the ripple read 1.57 mV. bias_ok now comes from a leg that copies the core's current through 700 squares of poly into a copy of core_n1, so it needs about 0.4 V more supply than the core, and that leg is compared with half the core's current. Mismatch then moves only the supply at which it releases (bias at 93.0 to 99.0% of its final value on a 1 ms ramp, eight seeds on a scratch deck of the bias block).

## Configuration logic

**Clock tree on the clear net.** cs_n reaches the reset pins of the counter and shift register through the frame clear gate, and the flow's clock tree builder took those pins for sinks of cs_n. It balanced them against the word register with 272 delay buffers, and detailed placement then failed (DPL-0036). The builder now skips the clear net (`flow/pre_cts.tcl`), and the clear is timed as data, with recovery, removal and its race against the commit.

## Model

**Model's ripple too low with the loop running.** The model took the running ripple from Vos_int alone and read it low at 9 of 10 recorded tt seeds, 28.6% low at seed 8. The summing nodes' DC current at their level in the window, which the loop must cancel beside Vos_int, was left out. It now enters as Vos_int + I/(4·f·Cs), with I read along both held phases' servo slopes, and on the netlist of fd040cd the running comparison met 7 of its 9 points.

**Integrator read at the wrong common mode.** Once the integrator's output reference followed its cascode gates, the held deck's servo, which tied the summing nodes to the integrator's outputs, held them 0.1 V above the pseudo-resistors' rest, where the running loop keeps them. There Vos_int, which moves with the integrator's input common mode, read about three times too large (154 against 52 uV at tt sample 1), and the pseudo-resistors' current had a tenth of the slope that it has at rest, so the current taken along that slope 0.1 V away was wrong too. The model read the running ripple 52 to 2168% high, and at tt sample 1 and fast_hot samples 1 and 2 the bench refused the 100 to 135 mV step, which also took the held-ripple row with it. While the loop runs the servo now holds the summing nodes' common mode at ref_in (1.4 mV from the running level at tt sample 1), and with the loop held it follows the outputs as before. The held row is met at all nine points again (0.86 to 9.4%); the running row at three (pending list).