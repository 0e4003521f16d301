# Design failures

Each entry is a failure met while designing, with its cause and the fix that is now in the netlist or bench. The figures come from simulations of the schematic, on the blocks' own benches in `benches/blocks/` or on the whole-circuit benches, at tt unless a corner is named.

## Core amplifier

**Folding sources at the edge of triode.** With F only 0.42 V below vdd the folding sources took signal current, so the main loop's unity-gain frequency fell to 23 kHz and its DC gain to 41 dB. The PMOS cascode bias resistor was lengthened to 300 um, which leaves about 0.6 V across the folding sources at tt.

**CMFB tail off by 17%.** Bias mirrors built from fingers of unequal width copied the current with a 17% error, which moved the output common mode by −65 mV. Every mirror now uses unit fingers and integer ratios (sinks at 4 uA, folding sources six times the control diode).

**Cascode mismatch left at DC.** With CH3 at the folding nodes, the PMOS cascodes' threshold mismatch was never chopped. The cascode sources, swapped between fp and fn at every edge, put a 50 kHz voltage on F, and the pairs' drain conductance turned it into a 50 kHz current that CH3 demodulated to DC. Three mismatch seeds gave −440, −252 and +20 uV of input offset with no ripple loop. The chopper now sits at the branches' drains (op and on), so folding source, cascodes and sink of each branch are chopped together, and CH3L is no longer needed. The same seeds give −2.4, +0.2 and +2.7 uV.

**Start-up circuit stuck on.** A weakened start-up sense device never released the start-up pull-down, so the bias ran at 147 uA and the outputs sat at a rail. The sense device went back to W = 1 um, L = 1 um with a weak LVT pull-up.

**Output stage starved at slow_cold.** A 35 uA load at tt left only 23.8 uA at slow_cold, under the 25 uA that the output swing needs. The load mirror ratio went to 7.5, which gives 40.6 uA at tt and 27.9 uA at slow_cold.

**Bench vector named gt.** An ngspice vector named `gt` clashes with the comparison operator and stops the control script. It was renamed.

## Clock driver, feedback network and DAC

**Clock driver leaking at fast_hot.** pfet_01v8 at L = 0.15 um leaks about 0.23 uA per um of width at ff and 125 C, so the clock driver drew 3.9 uA there. Every pfet in the driver is now 0.18 um long, which brings it to 0.27 uA.

**d and db crossing too high or too low.** Taking the latch feedback from the final outputs made d and db cross at 0.75·vdd, and a first fix let the crossing fall to 0.47·vdd at slow_cold. The feedback now comes from the NAND outputs and the driver pfets are wider (W = 8 um), which holds the crossing between 0.56 and 0.68·vdd at every corner.

**R1 with a one-unit DAC resistance.** Making the DAC's injection resistance one unit (so that R1 of 8 units plus the DAC makes the 9 units of the plan) needs a DAC source resistance under about 80 Ohm to hold the gain within 0.1%, and a 10 uA ladder sags by about 25% under 5 uA of load. The DAC's own ladder resistance of about 175 kOhm is now the injection resistance, and R1 is 8 units in parallel with a branch of one unit in series with 19 in parallel, which gives a gain of 100.014 by count.

**DAC code 0 set by the switches.** With leg switches of equal width, the code-0 output depended on the nfet and pfet strengths, worth about 15 uV at the input (estimated). The top three legs' switch widths now halve down the ladder.

**DAC steps wrong at 1.6 V.** Scaling the deep legs' switches by length made the smallest step 9.6% low at 1.6 V. The top legs are scaled by width and the rest use W = 1 and 2 um.

**Mixed resistor widths drifting over corners.** Elements of w = 4 um beside w = 2 um moved differently at the resistor corners, so code 0 drifted by 2 uV and the correction by 8.9% at slow_cold. Every wide element is now two w = 2 um elements in parallel.

**DAC mismatch at code 0.** Resistor mismatch gave 0.9 to 3.2 uV at code 0 over six seeds. The top two ladder stages now have four times the area, and the same seeds give 0.2 to 1.8 uV.

## Ripple reduction loop

**Integrator CMFB with no tail current.** The CMFB pair's drains went straight into an NMOS diode with nothing sourcing current, so the tail was off and the integrator outputs sat at vdd. A PMOS mirror now feeds the diode that sets the tail.

**Long devices with no model.** Every L = 100 um device failed with "could not find a valid modelname", because the kit's continuous models end at L = 20.2 um. Long devices are now series stacks of L = 20 um devices.

**Operating point failing at slow_cold.** nfet_01v8 at W = 0.42 um, L = 20 um fails BSIM4's parameter check at ss (Pclm not positive). The pseudo-resistor nfets are now 18 um long.

**Ripple floor of 2.1 uV at fast_hot.** With the integrator's output common mode equal to its input's, a higher ncas pushed the NMOS cascode on the low output side into triode. A separate output reference, 0.12 V above the input's and made by a poly level shift, fixed it.

**Gm5 short of its full scale.** With 1.1 uA tails and little headroom, Gm5 reached only 1.93 uA against the 2 uA it needs. It now has tails of about 1.75 uA and an LVT pair of W = 8 um, L = 0.5 um, and reaches 2.7 to 3.1 uA.

**Integrator slowed by a high start.** Summing nodes started high drove the input pair into triode and slowed the loop. ncas was raised to give the pair 0.24 V instead of 0.18 V, and the hold resets the summing nodes at power-up.

## Integration and benches

**Common-mode loop read as positive feedback.** Breaking the amplifier's common-mode loop at the CMFB input alone gave a loop gain of −82 at DC. The output common mode also reaches Gm2's gates through the feedback network, and Gm2's tail conductance turns it into a common-mode current at F that works against the CMFB. That inner path stayed closed inside the measurement. The loops bench now opens the loop at every gate that the network drives (the CMFB input and Gm2's inputs), which gives a loop gain of 2.8·10⁴ at DC and 67 degrees at tt.

**Band-pass loops refused by the margin measurement.** The integrator's differential loop has no gain at DC (its summing nodes are tied to a reference through pseudo-resistors), so its phase at the lowest frequency is near +90 degrees. The margin measurement now judges the sign where the loop gain peaks.

**Start-up time quantised.** Averaging over fixed chopping periods made every start-up figure a multiple of 20 us. The averaging window now slides in tenths of a period.

**Ripple larger than the review's estimate.** The integrator 2 mV off gave 23.5 uV of ripple against the 16 uV that 0.81·Vos_int/100 predicts. The loop nulls the triangle that Cs sees, which the closed main loop has already shrunk by k ≈ 0.69, so the output triangle is Vos_int/k. The ripple budget takes 0.81·Vos_int/(100·k).
