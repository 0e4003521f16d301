Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a case worked through the plan by hand that the plan, as first written, would have failed. The plan now carries every fix. The last column names the row or the run in the project's Recorded runs that shows the fix in simulation. Where that row or run has not passed yet, the entry says so. Row figures are the worst over corners and seeds of the whole signoff run of 2026-12-21 on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - CH4 flips the integrator's offset across Cs at every edge, so the loop settles with an output triangle of peak Vos_int. A small nfet_01v8 pair (σ 1.5 mV) gives 12 uV of input ripple at 1σ against the 10 uV row.
     - blocking
     - The integrator's input pair is sized for σ(Vos_int) ≤ 0.15 mV and the ripple budget carries 0.81·Vos_int/100.
     - ripple row at every corner over 6 seeds (worst 4.3 uV); recorded run with the pair 2 mV off gave 23.5 uV, which is 1/k above the review's estimate
   * - DR2
     - Outputs start at 0 V, Gm2 is off, the folding sources overfill the sinks, O goes high and holds the outputs at ground. A 1 ms supply ramp walks into it.
     - serious
     - The CMFB drives the folding sources over a range from zero to well above the pairs' current.
     - startup row, 1 us and 1 ms ramps, every corner (worst 56 us, no latch)
   * - DR3
     - The closed main loop shrinks the swing that Cs sees by k ≈ 0.7 to 0.8, so τ was 76 to 99 us and settling reached 0.95 ms at slow_cold.
     - serious
     - τ = Cint·Cm/(k·Cs·gm5) ≤ 40 us at tt and ≤ 50 us at slow_cold, and hold switches keep Gm5 at zero until bias_ok.
     - settling row (worst 0.66 ms at slow_cold); recorded run from the rail settled in 0.58 ms at worst
   * - DR4
     - The 2 degree lag of the 1 kHz output counted as 3.5% error, and 5.6% at slow_cold with the gain at its edge.
     - serious
     - The function figure removes the best-fit delay.
     - fn rows; ``tests/test_waveform.py`` (a pure delay gives no error, 3% gain error gives 3%)
   * - DR5
     - With the loop gain near 80 dB the residual ripple sits at the bench's numerical floor, so a 20% model match would be decided by solver noise.
     - serious
     - The model is compared with the ripple loop held, where the ripple is millivolts. The floor is shown once at ten times tighter reltol.
     - recorded tight-reltol run (offset moved 0.006 uV); model_ripple row is pending until the model exists
   * - DR6
     - Four 10 kOhm input switches add 29.7 nV/rtHz and take the estimate to 45.4 nV/rtHz at 125 C.
     - serious
     - R_on ≤ 1 kOhm per switch at ss, 1.6 V, 125 C. F about 1.1 V and O at most 0.9 V leave the folding sources their overdrive.
     - noise row, which prints the switches' share (3.4 to 5.6% of the floor's power)
   * - DR7
     - A fault on a chop row repeats 18 long runs, and a tighter reltol doubles the steps, so a 2-core runner passes 120 minutes.
     - serious
     - CPU budget of 200 minutes with faults and build, circuit faults aimed at short rows, one chop run timed first.
     - timed chop run (62 to 75 s of CPU) and timed CI run, recorded
   * - DR8
     - A single-ended DAC at code 63 drops both outputs by about 0.5 V through R2, so a full-scale signal clips.
     - serious
     - Push-pull DAC with equal and opposite currents in every code, both sides at vdd/2 at code 0 and when off.
     - recorded run with +10 mV cancelled by code 63: output common mode unchanged at 0.973 V
   * - DR9
     - The integrator's summing nodes had no DC path, so junction leakage rails them within seconds at 125 C.
     - serious
     - A common-mode DC path for the summing nodes, its differential leak counted in the loop gain.
     - recorded runs with the summing nodes started 0.3 V off: settled in 0.66 ms at worst
   * - DR10
     - A shared supply source would count the bridge's 360 uA as the amplifier's.
     - minor
     - The bridge has its own source. The supply row measures novrip's vdd pin alone.
     - supply row
   * - DR11
     - The plan said the ripple loop changes sign between held phases. It does not, because CH3 and CH4 both follow d.
     - minor
     - Text corrected. Held-chopper benches run with the ripple loop held, which also gives the operating point.
     - stab and loops rows
   * - DR12
     - At slow_cold a +0.5 V swing into 33 kOhm left about 2 uA in the NMOS of a 25 uA output stage.
     - minor
     - 35 uA a side at tt, at least 25 uA at slow_cold.
     - fn at slow_cold

Review of the chopper move
--------------------------

Simulation of the first circuit showed that CH3 at the folding nodes leaves the PMOS cascodes' mismatch at DC (DR13 below). The chopper was moved to the branches' drains, which changes the architecture, so the change was reviewed again by a reviewer with no part in the design, who got the requirements, the plan and the new netlist. The reviewer worked by hand and with ngspice runs on a copy of the netlists taken while other blocks were still being edited. DR14 to DR19 are its findings. The entries marked open stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - With CH3 at F, the cascode sources swap between fp and fn at every edge, so a cascode's threshold mismatch puts a 50 kHz voltage on F. The pairs' drain conductance turns it into a current that CH3 demodulates to DC. Three seeds gave −440, −252 and +20 uV with the ripple loop off.
     - blocking
     - The chopper sits at the branches' drains (op, on). Folding source, cascodes and sink of each branch are chopped together, so CH3L is dropped.
     - offset row at every corner over 6 seeds (worst 5.7 uV); the reviewer found 5 mV on a cascode gate moves the offset by −0.025 uV
   * - DR14
     - At ff, 125 C the PMOS cascode can fall into triode under a low F. On the earlier netlist the reviewer measured a held loop gain of 9 and a gain of 95 at 2.0 V and 1.6 V, and estimated σ ≈ 33 uV of offset from the output stage's own offset divided by the first stage's gain.
     - blocking
     - Open. On the current netlist the fast_hot corner (2.0 V) gives a held loop gain of 48.6 dB and gains of 39.90 to 39.97 dB over 6 seeds. The 1.6 V case at ff and 125 C is a crossing that has not been run.
     - crossings, pending
   * - DR15
     - The output common mode settles above vdd/2: 73 mV at tt, 88 mV at fast_hot on the current netlist. The CMFB sense device carries a share of the folding current that differs from its tail current, and the difference flows through the degeneration.
     - serious
     - Open. No row fails on it yet.
     - output_common_mode, pending
   * - DR16
     - The reviewer's copy of the common-mode loop bench no longer matched the ripple loop's ports, and with that part removed it read a non-monotonic loop gain at slow_cold and fast_hot. While integrating we also found that breaking the loop at the CMFB input alone leaves the second path, through Gm2's tail, closed inside the measurement, so the loop looked like positive feedback at DC.
     - serious
     - The loops bench now opens the loop at every gate that the feedback network drives, and the integrator's loops with Tian's injection at the break.
     - local_loops row (worst 53.8 deg)
   * - DR17
     - The branch drains, swapped between op and on, act as a switched capacitor of about 80 fF, worth about 0.2 uV of offset with 5 mV between op and on.
     - minor
     - None needed. The model will carry it.
     - python_model, pending
   * - DR18
     - The ripple loop suppresses less at fast_hot: 1.1 uA into fp left 4.0 uV of ripple at ff, 125 C, 2.0 V against 0.17 uV at tt.
     - minor
     - Open. The ripple row holds at fast_hot with 4.3 uV at worst.
     - ripple row; ripple_fast_hot, pending
   * - DR19
     - The plan still describes CH3 at F and CH3L, and its offset budget has no line for the output stage's offset over the first stage's gain.
     - minor
     - The README describes the circuit as built. The budget line is added when the model is written.
     - python_model, pending
