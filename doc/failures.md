# Design failures

Each entry is a failure met while designing, with its cause and the fix that is now in the netlist or bench.

## Core amplifier

**Folding sources at the edge of triode.** With F only 0.42 V below vdd the folding sources took signal current, so the main loop's unity-gain frequency fell to 23 kHz and its DC gain to 41 dB. The PMOS cascode bias resistor was lengthened to 300 um, which leaves about 0.6 V across the folding sources at tt.

**CMFB tail off by 17%.** Bias mirrors built from fingers of unequal width copied the current with a 17% error, which moved the output common mode by −65 mV. Every mirror now uses unit fingers and integer ratios (sinks at 4 uA, folding sources six times the control diode).

**Cascode mismatch left at DC.** With CH3 at the folding nodes, the PMOS cascodes' threshold mismatch was never chopped. The cascode sources, swapped between fp and fn at every edge, put a 50 kHz voltage on F, and the pairs' drain conductance turned it into a 50 kHz current that CH3 demodulated to DC. Three mismatch seeds gave −440, −252 and +20 uV of input offset with no ripple loop. The chopper now sits at the branches' drains (op and on), so folding source, cascodes and sink of each branch are chopped together, and CH3L is no longer needed. The same seeds give −2.4, +0.2 and +2.7 uV.

**Start-up circuit stuck on.** A weakened start-up sense device never released the start-up pull-down, so the bias ran at 147 uA and the outputs sat at a rail. The sense device went back to W = 1 um, L = 1 um with a weak LVT pull-up.

**Output stage starved at slow_cold.** A 35 uA load at tt left only 23.8 uA at slow_cold, under the 25 uA that the output swing needs. The load mirror ratio went to 7.5, which gives 40.6 uA at tt and 27.9 uA at slow_cold.

**Bench vector named gt.** An ngspice vector named `gt` clashes with the comparison operator and stops the control script. It was renamed.
