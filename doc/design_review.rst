Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a case worked through the plan by hand that the plan, as first written, would have failed. The plan now carries every fix. The last column names the row or the run in the project's Recorded runs that shows the fix in simulation. Where that row or run has not passed yet, the entry says so.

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
     - ripple row at every corner over 6 seeds; recorded run with the pair 2 mV off
   * - DR2
     - Outputs start at 0 V, Gm2 is off, the folding sources overfill the sinks, O goes high and holds the outputs at ground. A 1 ms supply ramp walks into it.
     - serious
     - The CMFB drives the folding sources over a range from zero to well above the pairs' current.
     - startup row, 1 us and 1 ms ramps, every corner
   * - DR3
     - The closed main loop shrinks the swing that Cs sees by k ≈ 0.7 to 0.8, so τ was 76 to 99 us and settling reached 0.95 ms at slow_cold.
     - serious
     - τ = Cint·Cm/(k·Cs·gm5) ≤ 40 us at tt and ≤ 50 us at slow_cold, and hold switches keep Gm5 at zero until bias_ok.
     - settling row; recorded run started with the integrator output at its rail
   * - DR4
     - The 2 degree lag of the 1 kHz output counted as 3.5% error, and 5.6% at slow_cold with the gain at its edge.
     - serious
     - The function figure removes the best-fit delay.
     - fn rows; ``tests/test_waveform.py`` (a pure delay gives no error, 3% gain error gives 3%)
   * - DR5
     - With the loop gain near 80 dB the residual ripple sits at the bench's numerical floor, so a 20% model match would be decided by solver noise.
     - serious
     - The model is compared with the ripple loop held, where the ripple is millivolts. The floor is shown once at ten times tighter reltol.
     - recorded tight-reltol run; model_ripple row once the model exists
   * - DR6
     - Four 10 kOhm input switches add 29.7 nV/rtHz and take the estimate to 45.4 nV/rtHz at 125 C.
     - serious
     - R_on ≤ 1 kOhm per switch at ss, 1.6 V, 125 C. F about 1.1 V and O at most 0.9 V leave the folding sources their overdrive.
     - noise row, which prints the switches' share
   * - DR7
     - A fault on a chop row repeats 18 long runs, and a tighter reltol doubles the steps, so a 2-core runner passes 120 minutes.
     - serious
     - CPU budget of 200 minutes with faults and build, circuit faults aimed at short rows, one chop run timed first.
     - timed chop run and timed CI run, recorded
   * - DR8
     - A single-ended DAC at code 63 drops both outputs by about 0.5 V through R2, so a full-scale signal clips.
     - serious
     - Push-pull DAC with equal and opposite currents in every code, both sides at vdd/2 at code 0 and when off.
     - recorded run with +10 mV of bridge imbalance cancelled by the DAC, output common mode printed
   * - DR9
     - The integrator's summing nodes had no DC path, so junction leakage rails them within seconds at 125 C.
     - serious
     - A common-mode DC path for the summing nodes, its differential leak counted in the loop gain.
     - recorded runs with the summing nodes started 0.3 V off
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
