# Bench and measurement repairs

Each entry is a bench or measurement that gave a wrong figure or none while the circuit was right, with its cause and the repair now in the bench or the measurement code.

## Benches

**Bench vector named gt.** An ngspice vector named `gt` clashes with the comparison operator and stops the control script. It was renamed.

**Common-mode loop read as positive feedback.** Breaking the amplifier's common-mode loop at the CMFB input alone gave a loop gain of −82 at DC. The output common mode also reaches Gm2's gates through the feedback network, and Gm2's tail conductance turns it into a common-mode current at F that works against the CMFB. That inner path stayed closed inside the measurement. The loops bench now opens the loop at every gate that the network drives (the CMFB input and Gm2's inputs), which gives a loop gain of 2.8·10⁴ at DC and 67 degrees at tt.

**Band-pass loops refused by the margin measurement.** The integrator's differential loop has no gain at DC (its summing nodes are tied to a reference through pseudo-resistors), so its phase at the lowest frequency is near +90 degrees. The margin measurement now judges the sign where the loop gain peaks.

**Start-up time quantised.** Averaging over fixed chopping periods made every start-up figure a multiple of 20 us. The averaging window now slides in tenths of a period.

**Noise bench of the transconductor in the wrong state.** The CMFB in that bench found its zero-current state at the operating point. A .nodeset near the working point fixes it.

**Noise bench of the transconductor at a rail.** The clean-clone CI run of commit 86a3af3 read 2.99·10¹¹ nV/rtHz at slow_cold, 125 C in `signoff run signoff/transconductor.toml`: the operating point had op, on and cm at 0 V and no folding current, although the bias ran. The bench fed the outputs' midpoint straight to the CMFB, while in the whole circuit the output stage inverts it first, so the bench's common-mode loop was positive and its operating point could only sit at a rail or at an unstable balance. With the CMFB of commit 25c6158 put back into the same deck, the operating point had cm at 1.47 V instead of 0.8 V at that corner, so the earlier figures at slow_cold were read away from the working point too. The CMFB now senses a noiseless inverted copy of the midpoint, and cm sits at 0.903, 0.802 and 1.004 V (tt, slow_cold, fast_hot at 125 C), with 29.6, 32.5 and 26.6 nV/rtHz (`signoff sim signoff/transconductor.toml noise`, extracted cell).

**Slow pin drivers in the function bench.** The logic's outputs first reached the DAC's pins as the clocks do, a 0 to 1 source times v(vdd) through 1 kOhm. With eleven such pins in d_cosim's bench, ngspice needed about 25 times the Newton iterations over the first 30 us (107,000 against 4,100). Each pin is now switched to either rail of the ramping supply through 1 kOhm.

**Integrator gain read under mismatch.** The model bench first took the integrator's gain from the integrator bench's deck at the run's seed and read 54 dB instead of 85. With mismatch (`signoff sim signoff/novrip.toml integrator --corner tt --samples 2`) that deck reads 49 to 54 dB, because its 1 TOhm servo cannot hold the amplifier against the 22 to 35 MOhm pseudo-resistors at its own inputs, so the integrator's offset drives its outputs off their working point. The integrator bench itself has since been mended (next entry). The model bench now reads the gain, the offset and Gm5 in the whole circuit, with buffers sensing the integrator's outputs and 1 kOhm driving its summing nodes.

**Integrator bench railed by mismatch.** A 1 TOhm servo against the 22 to 70 MOhm pseudo-resistors at the integrator's inputs has a loop gain below one, so a drawn offset drove the outputs to a rail and the bench read 49 to 54 dB. A first replacement servo with a DC gain of 10⁹ and no bound let the operating point settle saturated at 3 of 12 draws. The inputs are now driven about the input reference by a servo with a DC gain of 1000 and at most 100 mV of correction, and a run that leaves more than 1 mV across the outputs is refused.

**Miller capacitance read 28 times too large.** The model bench first read Cm from one side's current at 1 kHz, which common-mode and conductive paths dominate. It now takes the imaginary part of the differential current at 100 kHz, 9.843 pF at tt.

**Operating points that fell back to transient ones.** A DC sweep of the servo's common-mode shift in the model's held deck fell back to transient operating points at one point in three, and single operating points failed at tt sample 3. The summing nodes' current is now read along a 0.1 Hz slope about the servo's own operating point.

**Transconductance read through the output stage.** gm read as current into the first stage's output is about 7% above the Cm-based reading, because the output stage's gain is only 13 to 16. The model uses the effective gm·a_out/(1 + a_out), with a_out measured.

## Measurements

**Start-up passed a dead circuit.** Settling was judged against the record's own final values, so a record with 2 nA of supply current and outputs stuck at 10 mV gave 60 us. The figure now fails unless the record ends at the amplifier's operating point.

**bias_ok judged against the final supply.** The first version of the bias_ok figure read the bias when the flag crossed half the final supply, which a flag that follows the supply does at half the ramp. The threshold is now half the supply of that moment.

**Noise floor about 18% low.** A two-term fit assumed a 1/f slope, while the kit's flicker slopes run from about 1/f^0.84 to 1/f^1.2, and with the choppers held the 1/f corner lies near 10 kHz. The floor now comes from the devices' thermal terms at 1 kHz, whose totals must add up to the output noise within 1%.

**Switches lost in the extracted cell.** Magic renames the devices of the extracted transconductor (X0, X32), so the noise bench no longer found the input switches by name. It now finds them in the run's own netlist, as the transconductor's MOSFETs whose gate is c1 or c2.

**Phase margin over 180 degrees.** A phase that unwrapped the wrong way round gave 339.6 degrees, which would have passed the local loops row. The margin is now folded into −180 to 180 degrees.

**PSRR stepped out of range.** The supply step took fast_hot to 2.1 V and the shift was referred by the nominal gain. The step now goes toward mid-range and the shift is referred by the gain measured in the same run.

**Repeated time stamps.** wrdata writes ten digits by default, so steps under 0.1 ps at the chopper edges gave repeated time stamps, which the reader refuses. One ss_hot_low seed gave no value for that reason. Every transient deck now sets numdgt to 15.

**Common-mode loop read differently in the two phases.** The loops bench broke the loop with 1e9 H in series and 1e3 F to the injection, as the stability bench does. With the CMFB's loop gain of about 5·10⁶ this left the AC matrix so ill-conditioned that the default solver returned a loop gain whose phase jumped by up to 178 degrees between neighbouring points. It happened only with the extracted transconductor, in some phases and corners, while the operating points of the two phases were mirror images: 141 degrees at 112 kHz in phase 2 at tt, and 49.2 and 35.0 degrees at fast_hot with 1.6 V. KLU, or the new break, reads 58.4 degrees at 360 kHz in both phases at tt and 55.6 degrees at 441 kHz at fast_hot with 1.6 V. Each broken gate now follows its return's DC through a buffer and a 1 Ohm, 1e3 F hold and takes the injection through a controlled source. The margin measurement also refuses a loop whose phase turns by more than 45 degrees in one step between the peak and the crossing.

**Loops bench in the zero-current state.** The common-mode loop's operating point could land in the CMFB's state with no folding current, which read −40 degrees at tt. A .nodeset near the working point fixes it.

**Copies that drift.** The loops bench repeats the ripple loop's devices around its integrator fixture, and the copy went stale twice while the ripple loop changed. A test now compares the copy's sizes with the ripple loop's netlist.

**Block benches out of date.** The decks under benches/blocks ran from no target, modelled an old feedback network and put a diode in place of the ripple loop, while figures were still quoted from them. They were removed. The stability and loops benches include the one instance list (novrip_core), so no bench repeats novrip's wiring.

**Summing level swept by a DC sweep.** To read the summing nodes' current and Vos_int at the running level, the held deck first swept vshift by 10 mV steps from the servo's level. Every point fell back to gmin stepping (itl2 of 500 and 2 mV steps did not help), about 8 s a point, so the sweep alone would have taken 16 minutes a run. It was dropped for the servo at ref_in (Design failures, "Integrator read at the wrong common mode"). A DC sweep of the DAC bench's 1024 words instead of its operating points fell back to gmin stepping at every point at ff_cold_high too, and was not kept.

## Deck windows and time steps

These changes shorten the whole-circuit decks for CI's time; each was checked against the figures of the clean-clone CI run of dc7c74b at the same corner and seed.

**Time steps between the chopping edges.** Every whole-circuit transient ran with time steps of at most 100 ns. Most of its time points sit at the chopping edges (about 170 of 225 a period at tt, with steps down to 3 ps), so the cap mattered only between them. With 500 ns the chop run at tt nominal took 21,911 accepted time points against 37,160, and at tt samples 1 and 2 the ripple moved by 0.2 and 0.15%, the offset by 0.2%, and the gain, settling and output common mode not at all. 2 us moved the ripple by 0.8% and gained a further 11%; Gear integration took 27% more points. The chop, PSRR, start-up, function and supply decks now use 500 ns.

**Gain window.** The chop and PSRR decks stepped the bridge over 0.1 ms and read the gain over 0.4 ms after a further 0.1 ms. The step now takes 50 us and the gain is read over five periods from 50 us after it, so each deck ends 0.4 ms sooner. At tt samples 1 and 2 the gain read 40.0143 and 40.0115 dB as before. The offset and ripple window (1.2 to 1.4 ms) stays: over 1.2 to 1.3 ms alone the ripple at tt sample 1 read 11% lower, because the ripple loop is still settling. The PSRR deck's supply step now comes as its window before the step ends, with the same 0.15 ms before the window after it; at tt it read 143.16 dB against 143.15.

**Start-up deck length.** The start-up deck ran 1.4 ms for both ramps. It now runs the ramp and 0.4 ms after it, so the 1 us ramp's run is 0.4 ms long; at tt both ramps read the same start-up (47.1 and 60.0 us) and bias_ok figures as before.

**Function window.** The signal now starts at 0.3 ms and the error is taken over the whole period from 0.6 ms, against 0.5 and 1.0 ms, so the deck ends at 1.6 ms. At tt it read 0.3307% against 0.3306%, the same delay and common mode, and at ss_hot_low sample 1 0.7143% against 0.7140%.

**Gain at ss_hot_low from the function bench.** The chop bench ran six seeds at ss_hot_low only for gain_ss_hot_low and the output common mode there. The function bench runs the same six seeds for function_ss_hot_low, so both are now read off it: the gain fitted by least squares, with an offset, to the bridge signal delayed by the error's own best-fit delay, and the common mode over its window with the DAC cancelling 10 mV (function_common_mode_ss_hot_low). At ss_hot_low sample 1 the fitted gain read 39.969 dB against the chop bench's 39.977, and the common mode 0.096 against 0.095 mV.
