Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a case worked through the plan by hand that the plan, as first written, would have failed. The plan now carries every fix. The last column names the row or the run in the project's Recorded runs that shows the fix in simulation. Where that row or run has not passed yet, the entry says so. Row figures are the worst over corners and seeds of the whole signoff run of commit 7588a69 (the clean-clone CI run), with the extracted transconductor and every other block schematic.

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
     - ripple row at every corner over 6 seeds (worst 4.20 uV); recorded run on the first circuit with the pair 2 mV off gave 23.5 uV, which is 1/k above the review's estimate
   * - DR2
     - Outputs start at 0 V, Gm2 is off, the folding sources overfill the sinks, O goes high and holds the outputs at ground. A 1 ms supply ramp walks into it.
     - serious
     - The CMFB drives the folding sources over a range from zero to well above the pairs' current.
     - startup row, 1 us and 1 ms ramps, every corner (worst 87.1 us at slow_cold on the 1 us ramp, no latch)
   * - DR3
     - The closed main loop shrinks the swing that Cs sees by k ≈ 0.7 to 0.8, so τ was 76 to 99 us and settling reached 0.95 ms at slow_cold.
     - serious
     - τ = Cint·Cm/(k·Cs·gm5) ≤ 40 us at tt and ≤ 50 us at slow_cold, and hold switches keep Gm5 at zero until bias_ok.
     - settling row (worst 0.74 ms at slow_cold); recorded run on the first circuit from the rail settled in 0.58 ms at worst
   * - DR4
     - The 2 degree lag of the 1 kHz output counted as 3.5% error, and 5.6% at slow_cold with the gain at its edge.
     - serious
     - The function figure removes the best-fit delay.
     - fn rows; ``tests/test_waveform.py`` (a pure delay gives no error, 3% gain error gives 3%)
   * - DR5
     - With the loop gain near 80 dB the residual ripple sits at the bench's numerical floor, so a 20% model match would be decided by solver noise.
     - serious
     - The model is compared with the ripple loop held, where the ripple is millivolts. The floor is shown once at ten times tighter reltol.
     - model_ripple row at three corners over 3 seeds (held ripple of the transistors 24 to 698 uV, model within 7.2%); recorded tight-reltol run on the first circuit (offset moved 0.006 uV)
   * - DR6
     - Four 10 kOhm input switches add 29.7 nV/rtHz and take the estimate to 45.4 nV/rtHz at 125 C.
     - serious
     - R_on ≤ 1 kOhm per switch at ss, 1.6 V, 125 C. F about 1.1 V and O at most 0.9 V leave the folding sources their overdrive.
     - noise row, which prints the switches' share (1.1 to 5.6% of the floor's power)
   * - DR7
     - A fault on a chop row repeats 18 long runs, and a tighter reltol doubles the steps, so a 2-core runner passes 120 minutes.
     - serious
     - CPU budget of 200 minutes with faults and build, circuit faults aimed at short rows, one chop run timed first.
     - timed chop run (62 to 75 s of CPU) and timed CI run, recorded
   * - DR8
     - A single-ended DAC at code 63 drops both outputs by about 0.5 V through R2, so a full-scale signal clips.
     - serious
     - Push-pull DAC with equal and opposite currents in every code, both sides at vdd/2 at code 0 and when off.
     - function_common_mode row: the function bench with +10 mV cancelled by code 63, written over SPI in d_cosim, keeps the output common mode within 5.1 mV of vdd/2 at five corners; recorded run on the first circuit: unchanged at 0.973 V
   * - DR9
     - The integrator's summing nodes had no DC path, so junction leakage rails them within seconds at 125 C.
     - serious
     - A common-mode DC path for the summing nodes, its differential leak counted in the loop gain.
     - recorded runs on the first circuit with the summing nodes started 0.3 V off: settled in 0.66 ms at worst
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
     - offset row at every corner over 6 seeds (worst 2.32 uV); the reviewer found 5 mV on a cascode gate moves the offset by −0.025 uV
   * - DR14
     - At ff, 125 C the PMOS cascode can fall into triode under a low F. On the earlier netlist the reviewer measured a held loop gain of 9 and a gain of 95 at 2.0 V and 1.6 V, and estimated σ ≈ 33 uV of offset from the output stage's own offset divided by the first stage's gain.
     - blocking
     - Mended with DR21: wider folding sources and a PMOS cascode gate that follows their Vdsat. The held loop gain at ff, 125 C, 1.6 V is 48.8 dB.
     - gain_fast_hot_low and gain_ss_hot_low rows over 6 seeds
   * - DR15
     - The output common mode settles above vdd/2: 73 mV at tt, 88 mV at fast_hot on the current netlist. The CMFB sense device carries a share of the folding current that differs from its tail current, and the difference flows through the degeneration.
     - serious
     - Mended with DR22: a slow integrating path in the CMFB.
     - output_common_mode rows (within 15 mV of vdd/2) over 6 seeds
   * - DR16
     - The reviewer's copy of the common-mode loop bench no longer matched the ripple loop's ports, and with that part removed it read a non-monotonic loop gain at slow_cold and fast_hot. While integrating we also found that breaking the loop at the CMFB input alone leaves the second path, through Gm2's tail, closed inside the measurement, so the loop looked like positive feedback at DC.
     - serious
     - The loops bench now opens the loop at every gate that the feedback network drives, and the integrator's loops with Tian's injection at the break.
     - local_loops row (worst 52.6 deg)
   * - DR17
     - The branch drains, swapped between op and on, act as a switched capacitor of about 80 fF, worth about 0.2 uV of offset with 5 mV between op and on.
     - minor
     - None needed. The model carries it as its branch term.
     - model offset's branch term, still an estimate (pending line model_estimates)
   * - DR18
     - The ripple loop suppresses less at fast_hot: 1.1 uA into fp left 4.0 uV of ripple at ff, 125 C, 2.0 V against 0.17 uV at tt.
     - minor
     - The 4.3 uV at fast_hot came from the charge left on the floating gates in the non-overlap gap (DR23), which is mended. The suppression at low supply is DR20.
     - ripple rows, ripple_gap and ripple_fast_hot_low
   * - DR19
     - The plan still describes CH3 at F and CH3L, and its offset budget has no line for the output stage's offset over the first stage's gain.
     - minor
     - The README describes the circuit as built. The model's offset has no line for the output stage yet.
     - README; pending line model_estimates

Review of the first circuit at the crossings
---------------------------------------------

The first circuit met every binding row at tt, slow_cold and fast_hot. A second review ran its benches at the crossings of the specified ranges (slow and cold at 2.0 V, fast and hot at 1.6 V, passives against transistors) and over more seeds, and read the measurements and benches. DR20 to DR25 are its findings on the circuit, DR26 to DR34 those on the measurements and benches. Each is kept as a row of our own configuration or a test, or stands in the pending list. The runs are in the project's Recorded runs, and the causes and fixes in Design failures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - Over ten seeds at ff, 125 C, 1.6 V the ripple read 15.6 uV, the offset 13.1 uV and the gain 39.714 dB. The ripple loop's suppression falls with the main loop's gain.
     - blocking
     - The main loop's gain is restored (DR21), and Gm5's transconductance doubled, so the integrator holds less voltage. With the extracted transconductor one seed still read 12.06 uV, because the integrating amplifier itself had only 43 dB there (its PMOS cascodes in triode). Its loads now run at a quarter of the density and its output common mode sits lower, for 75.9 dB at that crossing.
     - gain, offset, ripple and output_common_mode rows at fast_hot with vdd = 1.6 V over 6 seeds; integrator_gain rows at five corners and at fast_hot with vdd = 1.6 V
   * - DR21
     - At 125 C and 1.6 V with low-R passives the gain read 39.73 to 39.76 dB against 39.7, and the held loop gain fell to 34.3 dB. The folding sources sat 50 to 100 mV from triode, and the cascode's vdd-referred bias drop grew with the same current.
     - blocking
     - Folding sources of 26 fingers against the control diode's 4, PMOS cascode gate from a stack of folding-source fingers, cascodes twice as long.
     - corner ss_hot_low with the gain and function rows over 6 seeds; gain_fast_hot_low
   * - DR22
     - The output common mode settled 73 mV (tt) and 88 mV (fast_hot) above vdd/2, which costs swing at 1.6 V and runs Gm2's tail 0.5 to 1.2% above Gm1's.
     - serious
     - A slow integrating path in the CMFB, its zero a decade below the loop's crossover.
     - output_common_mode rows, printed as chop.out_cm_mv
   * - DR23
     - In each non-overlap gap the pairs' gates float. The complementary switches' pfet carried five times the nfet's charge and opened later, so the gates jumped 109 mV together and kept a mismatch of about 1 mV apart. Over 20 seeds at tt the ripple spread to 8.0 uV.
     - serious
     - NMOS-only input switches and 0.5 pF hold capacitors on the gates. The error charge per gap fell from 12 to 2.3 fC (one sigma) at fast_hot.
     - offset_gap and ripple_gap rows, gap of 50 and 200 ns, fast_hot over 6 seeds
   * - DR24
     - With ff process away from 125 C, and at fs, the folding nodes rang at 24 to 31 MHz with up to 170 mV, and the whole-circuit runs at fs did not finish in 40 minutes.
     - serious
     - A wider start-up sense device holds the start node at ground. It holds the core alone: the bias netlist has 20 fF of wire load at pcore and no added capacitor, which an earlier text of this table wrongly gave as 1 pF.
     - corner ff_cold_high with the stab, loops and function rows; fn at fs, −40 C, 2.0 V once, recorded
   * - DR25
     - On a 1 ms ramp bias_ok released the ripple loop's hold with the bias at 29 to 73% of its final current, and on the bias block alone it followed the supply from about 0.2 V.
     - serious
     - The core is cascoded, so its current moves under 1% from 1.5 V of supply up, and bias_ok comes from a leg that copies the core's current through a resistor and needs about 0.4 V more supply than the core. The leg is compared with half the core's current, so mismatch moves only the supply at which it releases. A threshold on the current itself (a copy of the core with a longer degeneration) never released on sample 1 at tt and at fast_hot.
     - bias_ok_release row, 1 us and 1 ms ramps at every corner
   * - DR26
     - The start-up figure was judged against the record's own final values, so a dead or latched circuit passed.
     - serious
     - The figure fails unless the record ends at the operating point (supply current 100 to 300 uA, common mode within 10% of vdd/2, differential output within 20 mV).
     - tests of the start-up measurement with a dead and a latched record
   * - DR27
     - The noise fit assumed a 1/f slope, which moves the floor by 12 to 22% on the kit's slopes.
     - serious
     - The floor is the devices' thermal part at 1 kHz, checked to add up to the output noise.
     - tests of the noise measurement, including 1.2 dropped or doubled and the switch share inverted
   * - DR28
     - No test caught the ripple divided by a fixed 100, or a gain of 50 in the function measurement's main path.
     - minor
     - Tests added.
     - tests of the chop and function measurements
   * - DR29
     - The integrator's loops ran on an ideal 2 uA source, and the CMFB loop in one held phase only.
     - minor
     - The integrator is biased from the bias block with CH4, the hold switches and Gm5's gate load in place, and the CMFB loop is read in both held phases. The inductor break first garbled one phase in the solver (141 against 58.4 degrees at tt), so the loop is now broken through buffered holds and the measurement refuses a phase that jumps.
     - local_loops and local_loops_fast_hot_low rows
   * - DR30
     - The PSRR step took fast_hot to 2.1 V, and 141.9 dB at tt was an 8 nV shift.
     - minor
     - Steps toward mid-range, shift referred by the gain of the same run, the bench's floor printed beside it.
     - psrr row (stretch), psrr_floor target
   * - DR31
     - The chop bench's final window cannot see a drift slower than about 5 uV/ms.
     - minor
     - One 10 ms run at fast_hot reads the offset in each millisecond.
     - drift target, recorded
   * - DR32
     - The results table dropped a value that did not parse.
     - minor
     - It fails instead and takes each figure's netlist from the run.
     - tests of the results table
   * - DR33
     - The block benches ran from no target, on an old feedback network and a diode in place of the ripple loop, and figures were quoted from them.
     - minor
     - Removed. The stability and loops benches include one instance list, novrip_core.
     - stab and loops rows
   * - DR34
     - CI ran pip into Debian's own Python, which refuses it.
     - minor
     - Debian's python3-numpy and python3-pytest, and a virtual environment under build/.
     - CI on a clean clone with an empty HOME
   * - DR35
     - Found on the project's CI: a clean-clone CI run took longer than the two hours a run may take, because the offset DAC's static decode logic (300 of 685 transistors) took more than half of every whole-circuit transient's device-evaluation time.
     - serious
     - Transmission-gate multiplexers (100 transistors in the DAC's logic) and KLU in the transient benches: a chop run at tt takes 6.3 min instead of 13.9 with the same figures.
     - dac_logic row at five corners (every one of 1024 input words, no wrong leg); timed CI run, recorded
   * - DR36
     - Found by the long mismatch sweep: the output common mode spread with a sigma of 4.2 mV at tt and read 12.5 mV at one of 30 seeds against the ±15 mV row, set by the CMFB's integrating path's pair and mirror.
     - minor
     - That pair and mirror at 8/16, the half-supply divider at twice the width.
     - output_common_mode rows; the long sweep repeated on the new netlist, recorded
   * - DR37
     - Found while constraining the configuration logic: the rising edge of cs_n commits the frame and, through the frame clear, resets the counter that the commit samples. If the clear reaches the counter's output before the word register's hold time ends, a good frame is dropped.
     - minor
     - The SDC enables OpenSTA's timing through the reset pins, so the race is a hold check at the word register, and the clock tree builder skips the clear net so that it does not delay the clear against the commit.
     - logic_slack row (clear against commit 0.138 ns at the fast corner, worst slack 0.103 ns, a counter hold path)
   * - DR38
     - Found by the Python model: the ripple loop's time constant from simulated parameters is 16 to 17 us at tt, but the chop records settle with a 90 to 300 us tail that the model does not carry.
     - minor
     - None yet. The settling row is met at every corner with the tail in it. The model's settling check stands as an expected failure and in the pending list.
     - settling row; model test against the chop sweep at tt
   * - DR39
     - Found by the function bench with the DAC acting: the −41 uV left after cancelling +10 mV at code 63 on an early netlist was Gm2 reading 0.51% under Gm1 at 10 mV, which the DAC's correction does not share.
     - minor
     - None needed on the present netlist, where Gm2 sits within 3 uV of the pins and the residual is +12 uV, set by the DAC's code-63 value (0.12% under nominal).
     - function rows with the logic setting the DAC in d_cosim, dac_full_scale row at five corners, recorded run
   * - DR40
     - Found by the crossings run: the supply current is 288 uA at ss, 125 C, 1.6 V with low R and C, against 189 uA at tt, because the constant-gm bias rises as 1/(μ·R²) and every block follows it.
     - minor
     - None. The specification holds the supply current at the typical corner only, and the figure stays under 300 uA at every crossing run.
     - supply_current row at tt; crossings, recorded

A further review of the plan sent one more case: the mismatch of unchopped PMOS cascodes at the folding nodes gives a DC offset that can exceed 15 uV. It held for the plan as first written and is DR13 above, mended before that review by moving CH3 to the branch drains.

Review of the drawn core and the model
--------------------------------------

With every row met in the clean-clone CI run of fd040cd, a further review read the netlists, the layout, the model and the documents, and ran the circuit at conditions that no row names. DR41 to DR55 are its findings. Figures in the last column come from the runs named there; where it names the CI run, that is the clean-clone run recorded under CI time in the Recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR41
     - ``make main`` on a fresh clone stopped at once, because no GDS of the transconductor had been drawn. sim, psrr_floor, drift and sweep had the same gap, and after an edit to the layout script they would have simulated the old GDS.
     - minor
     - Every target that simulates draws the layout and compiles the logic first. The drawing is always redone, since it takes seconds.
     - ``tests/test_makefile.py``: a dry run of each simulating target in a copy of the tracked files alone
   * - DR42
     - CH1 was one row, straight_a, cross_a, cross_b, straight_b, with the c1 switches 5.55 um apart, the c2 switches 1.85 um apart, bare row ends and no dummies. Its hold capacitors were translated copies (32.28 against 32.45 fF to vss) and the clocks were routed unlike (12.87 against 14.59 fF). The charge that these switches leave on the floating gates sets offset and ripple.
     - serious
     - Two rows of switch halves, D Sa Ca Cb Sb D over D Sb Cb Ca Sa D, the hold capacitors mirrored, the clocks routed alike and every pin mirrored.
     - matching rows of the transconductor's configuration (every centroid 0 um, no bare finger, gates 0.024% apart, extracted); offset and ripple rows on the redrawn cell
   * - DR43
     - Nothing checked the matching. With both pair rows changed to A A B B (centroids 3.7 um apart) DRC, LVS and extraction passed, and the extracted gate capacitance moved by 0.2%, because the kit's mismatch model depends on device size alone.
     - serious
     - A matching bench reads every finger and capacitor plate of the drawn cell from its GDS with its nets, and prints each group's centroid distance, the fingers with a bare side and the extracted capacitance side against side.
     - planted fault ``layout_pair_slip`` caught by the pair_centroid row (3.7 um); ``tests/test_matching.py``
   * - DR44
     - Most of the model's offset and noise was typed in: a gap charge of 1.4 fC (one sigma at fast_hot from a recorded run, 92% of the modelled offset at tt sample 1) at every corner and seed, a duty error that was a bound, branch mismatch and swing that were guesses, and five of seven noise terms from the plan's budget (45 to 49% of the noise power).
     - serious
     - The model bench runs a gap-charge deck, a .noise of the held circuit at 125 C for the noise groups, and reads the duty error from the clock fixture's simulated gap and period. What stays an estimate (branch mismatch and swing, the duty error's bound, the gap charge's draws from one transconductor alone, the pair's γ = 2/3 term) is named so in the code and stands in the pending list.
     - model bench at three corners over 3 seeds; pending line model_estimates
   * - DR45
     - The model was compared with the transistors only with the ripple loop held, on the ground that the running ripple sits at the numerical floor (DR5). The records say otherwise: 0.4 to 4.2 uV over 30 seeds at tt, against 0.006 uV moved by a ten times tighter reltol. The model read that ripple low at 9 of 10 recorded seeds.
     - serious
     - The model bench runs the chop deck to its step with the loop running, which gives the chop bench's ripple at the same seed to 0.1%, and the model adds the summing nodes' DC current to Vos_int.
     - model_ripple_running row, not met: on the netlist of fd040cd 7 of 9 points met (58.4% at fast_hot sample 2, 22.4% at slow_cold sample 3). On the present netlist, with the held servo at ref_in (DR57), 3 of 9 are met and the worst is 282% (pending list). On the records in ``tests/cases/model`` a factor of two in Vos_int, gm2 or β, and half Cm, is caught; twice Cm moves the ripple by 17 to 19% and is a listed miss
   * - DR46
     - The model's τ of 16 to 17 us did not predict the chop records' tail of 90 to 300 us.
     - minor
     - The summing nodes' common mode creeps to the pseudo-resistors' rest with a time constant of 190 to 400 us, but a hold that starts them at that rest left every settling figure unchanged (scratch run on commit 22389de), so the creep from the release level is not the tail's cause, which is still open. The settling row is met with the tail. τ is now held both ways against the running transient's settling at the same seed by a row of our own, which the model misses (0.10 to 0.53 of the transistors' settling on the model records).
     - settling row; model_settling row, not met, in the pending list; expected failure in ``tests/test_model_records.py``
   * - DR47
     - gm1, gm2 and gm5 were each read as a transfer times ω·Cm, so Cm cancelled from every model figure but two.
     - minor
     - The transconductances are read as currents into the first stage's output held at AC ground, and Cm from the outputs' differential current into it at 100 kHz.
     - ``tests/test_model.py`` and ``tests/test_model_records.py``: Cm halved moves the running comparison past 20% at the records that meet the row, Cm doubled by at most 18.6% (listed miss); either moves the held comparison
   * - DR48
     - The datasheet wrote its From column from constants and dropped the run's netlist field, and two model tests read back only what the code wrote.
     - minor
     - The From column is read off each run's own netlist (the cells it simulated as extracted), model rows say model, and a run whose extracted cells differ from the configuration or from the entry's kind is refused. The two tests check figures worked out by hand.
     - ``tests/test_datasheet.py``, ``tests/test_results.py``, ``tests/test_model.py``
   * - DR49
     - The ripple loop's integrator read 67.2 dB at fs, 125 C, 1.6 V against its own 72 dB row. Its outputs sat at 0.968 V, a fixed shift above the input reference, which left the PMOS cascodes 2 mV from triode.
     - serious
     - The output reference is the midpoint of two followers that mark the NMOS and PMOS cascodes' saturation edges, and the NMOS cascode gate sits lower, which widens the window from 0.15 to 0.26 V hot at 1.6 V. fs_hot_low (fs, 125 C, 1.6 V, low R and C) is a corner of our own, so every row without a corners list runs there.
     - integrator_gain rows over 6 seeds (74.7 dB at fs_hot_low, the lowest); the crossing at sf, −40 C, 1.6 V in ``make crossings``
   * - DR50
     - The model bench found the Miller capacitors by their instance names, which extraction of the output stage will change.
     - minor
     - Capacitors are found by the nets they join, summing every capacitor between them.
     - model rows on the run's own netlist; ``tests/test_model_bench.py``
   * - DR51
     - The integrator bench's 1 TOhm servo could not hold the amplifier against its input pseudo-resistors once mismatch was drawn (49 to 54 dB instead of about 85), so its rows ran at the nominal draw.
     - minor
     - The inputs are driven about the input reference by a servo with a DC gain of 1000 and a bounded correction, which has no effect by 1 Hz, and a run that leaves more than 1 mV across the outputs is refused.
     - integrator_gain rows over 6 seeds at six corners and at fast_hot with 1.6 V
   * - DR52
     - dac_zero ran at the nominal draw, where a symmetric circuit reads 0.04 to 0.31 uV, while the DAC's resistor mismatch sets it.
     - minor
     - A short deck of the 24 zero words (code 0 with the DAC on and off, code 63 with it off, every gain and sign) over six seeds.
     - dac_zero row over 6 seeds at six corners
   * - DR53
     - The PSRR stretch row runs at the nominal draw, where a symmetric circuit cannot show a mismatch-limited figure.
     - minor
     - The datasheet says so, and one run over six seeds at tt is recorded.
     - ``make psrr_seeds``, recorded
   * - DR54
     - The failure log and DR24 said that 1 pF at pcore keeps the bias core's loop below unity gain. The bias netlist has never had it.
     - minor
     - Text corrected. The wider start-up sense device holds the core alone.
     - bias_ring row at ff, 27 C, 1.6 V (no CI corner sits there)
   * - DR55
     - DR1, DR3, DR5 and DR9 stood on runs of the first circuit, and DR9's summing-node case ran at tt, where the plan asks fast_hot and its leakage. DR17 and DR19 cited a pending row that did not exist, and nine figures in the documents cited an uncommitted working tree.
     - minor
     - ``make recorded`` rerun on the present netlist with the summing-node case at fast_hot, and every figure cited by its commit.
     - Recorded runs

CI time and the model on the present netlist
--------------------------------------------

The landing run after DR41 to DR55 took 104 minutes, and the model's rows did not hold on the integrator's new output reference. DR56 to DR59 are the findings of the work that followed; the last column's CI run is the clean-clone run of commit 913cb34 under CI time in the Recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR56
     - CI took 104 minutes in the landing run (94 in a clean-clone run of dc7c74b, 675 CPU-min), against the 40 that it aims at.
     - serious
     - Decks shortened where the rows allow: time steps up to 500 ns between the chopping edges, the gain over five periods after a 50 us step, the 1 us ramp's start-up deck 0.4 ms long, the function window from 0.6 ms; the six chop runs at ss_hot_low folded into the function bench's own six; the long benches listed first. Each change was checked against the earlier run's figures at the same seed (Bench and measurement repairs).
     - CI run: 65 min 20 s and 436 CPU-min, every circuit row as before. The aim is not met: the specification's rows alone take about 296 CPU-min, and the rows of our own (about 131) were kept.
   * - DR57
     - The held deck's servo held the integrator's summing nodes at its output common mode, 0.1 V above where the running loop keeps them. Vos_int read about three times too large there and the summing current's slope a tenth of its slope at rest; the model bench stopped at three points, which failed the held ripple row too.
     - serious
     - While the loop runs the servo holds the summing nodes' common mode at ref_in, the pseudo-resistors' rest; with the loop held it follows the outputs as before.
     - model_ripple met at all nine points (0.86 to 9.4%); model_ripple_running met at three of nine and listed with its attempts (worst 282%, high at every seed with a negative Vos_int)
   * - DR58
     - τ was compared with the transistors' settling only by an expected failure over stale records.
     - minor
     - The model bench prints its ripple decay, τ·ln(held ripple/2 uV), over the settling of its own running transient at the same seed, and a row of our own holds the ratio within 0.667 to 1.5, both ways. A hold that starts the summing nodes at their rest left every settling figure unchanged, so the tail's cause is still open.
     - model_settling row, not met (0.10 to 0.53), in the pending list
   * - DR59
     - L could not show in the ripple at 88 to 94 dB.
     - minor
     - ``make gm5_cut`` runs the model bench on a copy whose Gm5 degeneration is 40 times longer.
     - Recorded runs, "Ripple-loop gain through the model": with gm5 cut 23 times (L 64 dB) the transistors' running ripple at tt sample 2 rose by 0.34 uV and the model's by 0.94 uV (68% high); at sample 1 the run had not settled by its window
   * - DR60
     - The settling margin was stated without saying that its final values come from 1.2 to 1.4 ms, where the ripple loop still settles.
     - minor
     - The datasheet and README now say so.
     - Datasheet, settling row
