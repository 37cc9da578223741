Design review
=============

The plan was reviewed against the specification before any circuit was drawn. Each finding
below was worked as a concrete failing case, fixed in the plan, and is covered by a test or a
run named in the last column. A status of *open* names the part of the plan that will cover it
and says what is missing today.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-1
     - The degenerated pair reflects a negative capacitance. With a positive sign in the plan a
       larger fine code lowered the frequency, a late edge raised the code, and the loop had
       positive feedback.
     - serious
     - Ceq is negative. Both codes run "larger code, higher frequency" (a set bit removes a
       unit).
     - ``benches/dco_tb.sp`` prints ``fine_sign`` and ``coarse_sign`` at each run. Status:
       met at tt on the schematic; ss and ff run once outside CI.
   * - DR-2
     - Sized from small-signal gm, the fine range came out near 1.2 MHz because the pair
       commutates fully at the tank amplitude, and both band-overlap rows failed.
     - serious
     - Sized from the large-signal expression, R of 7 to 14 MHz measured first in transient.
       The trim law is I1 times the square root of G*/G.
     - ``benches/dco_tb.sp`` prints ``fine_range_mhz`` at tt. Status: measured at tt on the
       schematic. The model bench that prints R at every corner is open.
   * - DR-3
     - A fine LSB of 0.44 fF lies below the smallest MIM capacitor, so a code moved 140 kHz.
     - serious
     - Thermometer MIM MSBs at or above the kit minimum, varactor LSBs from a resistor ladder
       spanning at most one MSB.
     - Row ``fine_monotonic`` (20 mismatch samples). Status: open, the ``fine`` bench is not
       built.
   * - DR-4
     - One count at W = 32 is 7.5 MHz against a fine half-range of 3.5 MHz, so a band search
       could end outside the fine range without setting calfail.
     - serious
     - Coarse step at most 0.45 of the smallest fine range, a TDC-slope refine after align,
       and a railed fine code moves the band or sets calfail.
     - Row ``lock_time`` with the target swept across one coarse step. Status: built.
       Band search by counter, refine by TDC slope, and a refine that returns to the
       band search; row ``lock_time`` in the model bench sweeps start codes, both N, two
       divider release counts and four target positions across a coarse step.
   * - DR-5
     - No divider cell had a reset, so align could not act and acquisition began at a random
       phase far outside the TDC's range.
     - serious
     - Every divider cell and retime take div_rst. Acquisition ends on \|e\| <= 2 with a
       time-out, and gear shifting speeds it.
     - The loop bench's transistor run releases div_rst, lengthens the first period by the
       align count and slips. At tt the first edge landed in range at N = 31 and after one
       slip at N = 32. Status: met at tt.
   * - DR-6
     - The gain measurement clipped at 2G* and the trim ended far above the bandwidth.
     - serious
     - Alternate steps of 256 codes every 8 periods, started only at \|e\| <= 2 in the
       central half, saturated windows rejected, repeated until within 5%.
     - Logic bench with the model at 0.5 G* and 2 G*. Status: built. Alternate steps of
       256 codes every 8 periods, a least-squares reading over 128 periods, saturated
       windows rejected; the logic bench passes the case at 1.4 G*, and the case at 0.7
       G* fails at the I1 DAC's end (P-3), listed.
   * - DR-7
     - G changed after its last measurement, because a later I1 or band change moved the
       local fine gain.
     - serious
     - Every I1 or band change is followed by a refine and a new measurement, and the last
       measurement is at the final code.
     - Model cold starts with the code forced to 0.2 and 0.8 of its range. Status:
       built. Every I1 or band change is followed by align, refine, acquisition and a
       new reading, so the last reading is at the final code.
   * - DR-8
     - Gains set from the continuous-time approximation gave 1.09 MHz nominal and 1.35 MHz at
       the high end of the gain tolerance.
     - serious
     - alpha = 0.044 and rho = 2.2e-4 for the sampled loop with two periods of latency.
     - The filter's reset gains (Kp = 20, Ki = 102/1024) in ``rtl/``, and the model's
       bandwidth and peaking at nominal gain. Status: gains built; the bandwidth row is open.
   * - DR-9
     - A 1.5 us acquisition budget ignored a settle of about 3 us, so the sequence took
       19.5 us.
     - serious
     - Gear shifting, refine, square-root trim law, counter search only where needed.
     - Row ``lock_time``. Status: row ``lock_time`` in the model bench.
   * - DR-10
     - A 600,000-step transistor settle takes hours, and the CI's CPU time exceeded its
       budget.
     - serious
     - Two-run form: a behavioural settle fitted at the corner, then 20 reference periods on
       transistors from lock with W = 8.
     - The loop bench prints the time per point and the CPU time of each run: 59 ms a point
       with KLU, about 1,700 s for 17 reference periods at tt. A 3 µs settle would take
       about 11 hours. Status: recorded; the two-run form is used.
   * - DR-11
     - Lock stayed high after the reference stopped, and a returning reference hid the slip.
     - minor
     - The lock pin is lock and not lol, and lol is sticky until cleared.
     - Stop-and-return case of the logic bench. Status: fixed. The watchdog runs on
       feedback edges, and lol rises 51 reference periods after the reference stops
       (logic bench, row ``loss_of_lock``).

Cases from the second review of the plan
----------------------------------------

These cases were found by reading the plan, and each was held against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R-1
     - In lock at the slow corner the phase wanders across the 14 ps dead zone of the TDC, so
       the edge drifts by one step before the integrator moves one code. The result is a
       triangle near 65 kHz of about 4 ps rms, which a jitter figure from linear noise
       transfer does not show.
     - serious
     - Dither of one TDC step ahead of the TDC start, and a jitter row taken from the
       time-domain model with TDC and code quantization.
     - Row ``jitter``. Status: dither built (P-1); the jitter row from the time-domain
       model is not built yet, listed.
   * - R-2
     - Retime sampled a ripple output whose delay through three or four TSPC cells varies by
       more than its timing window over the corners.
     - serious
     - Retime takes its data from the second cell's modulus output, so one cell delay
       counts.
     - ``benches/div_retime_tb.sp`` at tt, ss and ff. The second cell's output moves by
       103 ps over ss to ff, against 264 ps and 346 ps for ripples through three and four
       cells. Status: fixed, retime takes the second cell's modulus output.
   * - R-3
     - Align could not place the first feedback edge inside the TDC's range, because div_rst
       is released asynchronously to the DCO.
     - serious
     - After release the feedback slips by one DCO cycle (a period of N + 1 at N = 32, N − 1
       at N = 31) while the TDC reads saturated, with the filter held.
     - Logic bench ``benches/logic/loop_tb.sv`` and the transistor loop run. Status: fixed
       in the logic.
   * - R-4
     - Eight ramps of 4.44 TDC steps each read alike, so the measured gain is 0.90 or 1.125
       of G* and a correct trim is rejected.
     - serious
     - Measure over 128 periods with a constant offset of 4 codes, so the ramp ends sweep
       one whole TDC step.
     - Row ``bandwidth``. Status: built as a least-squares reading over every dithered
       reading (P-7).
   * - R-5
     - The TDC step drifts with temperature after the trim, so a part trimmed cold and warmed
       in lock loses about 21% of its loop gain.
     - serious
     - Rings of slow and fast TDC stages counted in lock scale Kp and Ki, and a bandwidth run
       is trimmed at −40 °C and measured at 125 °C.
     - Row ``bandwidth``. Status: not built yet, listed.

Review of the amendments
------------------------

Adopting R-2 and R-3, and verifying the loop by a settling run in the model and a short
transistor run, changed the plan. The amended plan was reviewed again in the same way, and its
findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - A-1
     - With retime fed from the second cell's modulus output, the same first-cell edge
       launches and captures, so hold is one TSPC delay, about 40 to 70 ps at the fast
       corner, against the 130 ps that the margin rule asks for.
     - serious
     - Capture on the opposite edge, or retime a signal that div_cml reclocks at the DCO
       rate, and state the margins as absolute times that include the duty-cycle error.
     - ``benches/div_retime_tb.sp``. Retime captures on the falling edge of the first cell's
       output through a clock path that copies the second cell's clock-to-output path.
       Setup and hold margins are 40.6% and 38.2% at tt, 39.8% and 33.5% at ss, 42.9% and
       39.8% at ff (N = 32). Status: fixed.
   * - A-2
     - At the fast corner the TDC's unsaturated span (31 steps of 7 ps, 217 ps) is shorter
       than a DCO period (260 ps), so about one start in six slips past the window forever
       and ends in calfail.
     - serious
     - A fine-code offset of about 1 MHz while slipping, so the edge creeps across the gap,
       or a TDC of more stages.
     - Model cold start over release phases at ff. Status: partly fixed. A fine creep of
       100 codes while slipping carries the edge across the gap, and turns sign from the
       32nd slip; in the logic bench sweep on the ff fit of this release 5 of 512 cold
       starts still end in calfail while slipping, listed. On the DAC rework with the fixes
       of S-1 and S-2 (branch div) 2 of the model bench's 72 ff starts ended in calfail.
       Traces of those starts in the model: the unsaturated span is 31 steps of 7.84 ps
       (243 ps) and a slip every third period moves the edge by 260.4 ps plus three periods
       of drift, so the edge steps over the window unless the DCO runs fast by about
       2.7 MHz; in one start the creep turned sign at the 32nd slip one slip before the edge
       would have landed, and a whole reference period takes up to about 40 slips with the
       creep. Creeps of 200 to 500 codes each left 2 or 3 of the 72 starts unlocked. With
       the turn at the 48th slip and a limit of 96 (branch div) the 72 starts lock at every
       corner of that branch's fits (13.85, 18.93 and 17.25 µs, cold starts only), and the
       logic bench passes; not merged. A TDC span longer than a DCO period plus three
       periods of drift (about 40 stages at ff) would remove the case.
   * - A-3
     - A slip decided from a reading taken before the last slip reached the TDC overshoots
       the window and livelocks.
     - serious
     - Judge only a reading taken after the slip has reached the TDC.
     - The logic slips at most every third period (``benches/logic/loop_tb.sv``). Status:
       handled in the logic.
   * - A-4
     - One-direction slipping needs up to 31 slips, too many for a short transistor run, and
       slips inside the self-test gate spoil the count.
     - serious
     - PRESET_ALIGN from the fit, so that a few slips land the edge, and the self-test gate
       after the first unsaturated reading.
     - Transistor loop run. PRESET_ALIGN is 14 at N = 32, taken from a tt transistor run, and
       N = 31 lands after slips. The self-test is still written at a fixed period. Status:
       partly handled, see the loop notes.
   * - A-5
     - The two runs cannot check the model-agreement row, and a loop-gain error of 2 passes
       a short window.
     - serious
     - A start in the locked state at nominal gain, a step in lock, and at least 30 periods
       of response compared with the model.
     - Row ``model_agreement``. Status: built (L-1, P-5).
   * - A-6
     - PRESET_ALIGN applied through p1 to p4 is sampled by cells 3 and 4 near the reference
       falling edge, so the first period can be off by several DCO cycles.
     - minor
     - Apply the align count through p0 and p1 alone, or as a release counted in first-cell
       periods.
     - Divider bench with the program bits' sampling times. Status: open, listed.
   * - A-7
     - A slip inside refine's slope reading moves the coarse code the wrong way.
     - minor
     - Take the slope only over periods with neither saturation nor a slip.
     - Refine, when built. Status: fixed. A saturated reading anywhere in refine returns
       to align, so a slip never enters a slope.
   * - A-8
     - A transistor run started with ``uic`` leaves iref and the I1 DAC unsettled, and the
       DCO starts megahertz off.
     - minor
     - The operating point is kept and only the tank nodes get an initial condition.
     - ``benches/loop_tb.sp``. Status: done.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - B-1
     - The logic's real delay from a TDC reading to the fine code is 1.52 reference periods,
       not the one period that the gains assume. At the high end of the gain tolerance the
       bandwidth is then 1.29 MHz, above 1.25 MHz.
     - serious
     - Gains about 3% lower, or a trim target G* 3% lower, which gives 0.76 to 1.245 MHz.
     - Small-signal check of ``build/bin/adpll_model``. Status: built as the gain target
       of 0.978 G* (P-2).
   * - B-2
     - Gear shifting scales Kp and Ki by the same factor, so the integral time constant
       stays near 200 periods and lock is declared while the integrator still settles.
     - minor
     - Scale Ki by the square of the gear.
     - Logic loop bench. Status: fixed. The integral path scales with the square of the
       gear.
   * - B-3
     - In the first divider cell the modulus input reaches the swallow switches 15 ps after
       the input edge that decides the swallow at tt (80 ps before it at ff), so a part
       between the corners can divide by 30 or 32 where 31 is set.
     - serious
     - A CML flip-flop in div_cml that samples the swallow one input cycle later.
     - ``benches/div_cml_tb.sp``. Status: open, listed.
   * - B-4
     - The coarse bank spans 3.39 to 4.27 GHz at tt but 3.18 to 4.06 GHz at ss and 3.65 to
       4.49 GHz at ff, so 3.45 to 4.15 GHz is not covered at ss and ff. Both output
       frequencies are inside the band at every corner.
     - minor
     - A tenth coarse bit, or larger steps far from the output frequencies.
     - ``benches/dco_band_tb.sp``. Status: open, listed.
   * - B-5
     - The I1 DAC sources I1 itself into the mirror diode, which adds vdd times I1 (4.5 mW)
       against a budget of 0.5 mW, and DAC codes above 33 exceed 0.7 Itop.
     - minor
     - A DAC that delivers a fraction of I1 into a smaller diode, and a larger Itop or a
       smaller I1 range.
     - Power row. Status: open, listed.
   * - B-6
     - The DCO benches and the IP both carried an estimate of the divider and buffer loads,
       so the IP ran 49 MHz below the fitted DCO and the loop could not pull in.
     - serious
     - The estimate left the DCO level. The DCO benches load the tank with the measured
       input capacitance, and the loop's fit runs the DCO with the real iref, I1 DAC, divider
       and buffer (``benches/dco_fit_tb.sp``).
     - Loop bench. Status: fixed.


Review of the first closed loop and of the amended plan
-------------------------------------------------------

The first closed loop was read as built and its CI run was read again, and short DCO runs at
tt checked two of its assumptions. The amended plan was then read by a reviewer who had no part
in it. Figures marked measured come from the DCO bench of the first cut at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - L-1
     - The transistor run started in acquisition at four times the gains, with the fine code
       at its rail, and the correction was judged against the phase trend before the step, so
       a fit error or a loop gain wrong by 2 still showed the right sign.
     - serious
     - The transistor run starts in lock and is compared with the model on the same step.
     - Loop bench: drift before the step printed and bounded, row ``model_agreement`` at
       every corner and N. Status: built. The transistor run starts in lock at gear x1
       and prints its drift before the step; in the runs of this release before CI the
       agreement was 6.8 to 10.6% at every corner and N (loop notes).
   * - L-2
     - The trim law and the model's DCO law assumed R ∝ I1². Measured, R grows about as
       I1^0.8 (6.6, 9.6 and 12.8 MHz at 1.5, 2.5 and 3.5 mA) and the frequency moves about
       +8 MHz per mA, so the square-root law left G 7% off after three passes.
     - serious
     - Trim law I1·(G*/G)^(1/k) with k fitted at the corner, the model's DCO law fitted at
       three I1 codes, and a band search or refine after every I1 change.
     - Model bench fit at three I1 codes per corner, rows ``lock_time`` and
       ``bandwidth``. Status: built. The logic retrims by (G*/G)^(1/k) with k in a
       register, and the model bench fits the DCO law at I1 codes 8, 28 and 48 and
       writes k to the logic (k = 0.87 at tt).
   * - L-3
     - The loop bench named only dco_fine in its cell list and took the other blocks from
       the schematics, so another drawn block would have been simulated as its schematic.
     - minor
     - The model and loop benches list every leaf cell.
     - ``signoff/adpll.toml``. Status: fixed. The model and loop benches list all twelve
       leaf cells, and ``benches/run.sh`` takes every cell from sign-off's netlist.
   * - L-4
     - The trapezoidal rule reads an LC tank low by (ωh)²/12 (3.8103, 3.8240 and
       3.8275 GHz at maximum steps of 10, 5 and 2.5 ps), so a fit at one step and a loop at
       another differ by several hundred fine codes.
     - serious
     - Every DCO run that sets a lock code uses the loop deck's maximum step, and absolute
       band figures name their step.
     - Loop bench drift before the step. Status: fixed. The lock code and the model's
       DCO law come from runs at the loop deck's 5 ps step.
   * - L-5
     - At the fitted lock code the whole IP's tank ran 4.4 MHz (N = 32) and 1.4 MHz (N = 31)
       below the fit, the edge drifted 5 to 10 ps a period, and the lock flag never rose,
       while lock_typical was met on the count and the sign of the correction alone.
     - serious
     - The lock code comes from the loop's own netlist at its own step, and the run fails
       above 0.1 step a period of drift before the step.
     - Loop bench at every corner and N. Status: cause found and built. The logic
       bridges hold every code at zero through the operating point, so the codes and I1
       settle after the start; the fit bench now starts the same way and agrees with the
       loop's held run within 0.07 MHz at tt. The tank itself keeps settling for tens of
       nanoseconds after the oscillation starts (0.1 to 0.25 MHz a period), so in the
       previous release's CI run tt and N = 32 did not correct the step within ten periods.
       That settling is fixed (T-1, T-2): the drift before the step is now 0.005 to 0.054
       step a period at every corner and N.
   * - L-6
     - The first divider cell loads the tank by an amount that depends on its state (8.6 MHz
       between reset and running at tt), so a load that follows the swallow pattern repeats
       at the reference rate.
     - minor
     - The spur bench includes the running divider on the tank.
     - Row ``spur`` at ss. Status: not built yet, listed under the spur row.
   * - P-1
     - The dither decode had the wrong sign, and a dither span 30% short of one step leaves
       0.39 of each step with no threshold, about 1.6 ps rms at ss.
     - serious
     - The decode adds d/8, and the dither span tracks the TDC step.
     - TDC bench prints the widest gap between dithered thresholds at each corner (under
       a quarter step). Status: fixed. The decode adds d/8, and ``ref_buf`` switches
       copies of the TDC flop's input gate, so the span is 1.27, 1.09 and 1.33 steps and
       the widest gap 0.169, 0.143 and 0.189 step at tt, ss and ff
       (``benches/tdc_dither_tb.sp``, schematic). The gap is not printed by a sign-off
       bench yet.
   * - P-2
     - The logic's 1.5-period latency gives 1.28 MHz at +24% of gain, and equal Cs units
       give a local fine gain of −22% to +34% over the tracking window, so tracking can leave
       the loop at about 0.70 or 1.39 MHz.
     - serious
     - α and ρ scaled by about 0.965, and the fine gain held across the tracking window.
     - Rows ``bandwidth`` and ``peaking`` at both ends of the tracking window. Status:
       built. The gain target is 0.978 G* for the 1.5-period latency, and band tracking
       keeps the code in the central quarter (384 to 639), where the fitted local gain
       stays within about 10% of mid-code. The trim sets the gain referred to mid-code
       (T-6), and the gains are not scheduled on the code (G-2). Rows ``bandwidth`` and
       ``peaking`` in the model bench.
   * - P-3
     - Under the measured law the trim needs I1 of about 1.6 to 3.9 mA, beyond a 2:1 DAC,
       so a slow part ends at the DAC's end and in calfail.
     - serious
     - A start-up and amplitude bound at the largest I1 code, and a DAC that covers the trim
       with margin.
     - Model bench prints the trimmed I1 code at each corner; DCO bench at the largest
       code. Status: open. The logic now holds the code to 1 to 62 (D-1), and the part at
       0.7 G* trims to code 62 in the logic bench, where the model's law is extrapolated
       and the main pair carries about 0.1 mA at tt. The DAC rework of D-1 to D-6 is
       designed but not built, listed.
   * - P-4
     - A start within one step cannot come from fitted figures, because the tank runs about
       0.1% slow against a bench with another step, and a release near a DCO edge moves the
       first feedback edge by a whole DCO period.
     - serious
     - Lock code and reference placement from a transistor run of the loop's own netlist at
       the loop's step, with div_rst released at mid-cycle.
     - Loop bench at every corner and N. Status: built. The held run gives the lock code
       and the reference placement, and div_rst is released at the crest of the tank
       swing, a quarter cycle from either zero crossing, because the first divider cell
       is clocked by both. The first feedback edge landed within 0.025 step of the
       setpoint at tt in CI.
   * - P-5
     - The largest gap between trajectories cannot see a gain error: over 10 periods gains of
       1.2, 1.5 and 2 times nominal give gaps of 6%, 14% and 26% of the step.
     - serious
     - The agreement figure is the larger of that gap and the error of the loop gain fitted
       from edge times.
     - Row ``model_agreement``; ``measure`` tests at gains of 1.2 and 0.8. Status:
       built. ``measure agreement`` reads +20% and −20% for loops at 1.2 and 0.8 times
       the model's gain (model tests).
   * - P-6
     - The lock-time table left out the 16 periods that end acquisition, the align before
       each refine and the locked state's periods, so three passes take about 17.8 µs.
     - minor
     - Table corrected, 20 µs still holds.
     - Row ``lock_time``. Status: row ``lock_time`` in the model bench.
   * - P-7
     - Summing the ends of 8-period ramps measures G to about 3.5% rms in 128 periods.
     - minor
     - Least-squares slope over every reading.
     - Logic bench with the model at 0.7 and 1.4 G*. Status: built. The gain reading is
       a least-squares slope over every dithered reading
       (``rtl/adpll_gain_measure.sv``), checked by the logic bench at 0.7 and 1.4 G*.
   * - P-8
     - The I1 DAC sources all of I1 into a 1:1 mirror and spends 4.5 mW against 0.5 mW.
     - minor
     - A 1:8 mirror.
     - Row ``power``. Status: open, the DAC still sources I1 into a 1:1 mirror, listed.

Findings of the loop bench at the corners
-----------------------------------------

The CI run of the loop bench at every corner was read, and short runs of
``benches/dco_fit_tb.sp`` on the schematic traced each miss to its cause (DCO and bias notes).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - T-1
     - The plates of coarse bits 6 to 8 were held through 90 kΩ against up to 586 fF of MIM
       (up to 53 ns), and the open switches rectify the swing, so the tank crept up for about
       100 ns after start-up.
     - serious
     - 45, 22 and 11 kΩ on bits 6, 7 and 8, every plate under 7 ns.
     - Loop bench: ``drift_steps`` before the step; row ``lock_typical``. Status: built;
       with 45, 22 and 11 kΩ the drift from 80 to 120 ns halved, and the rest was T-2.
   * - T-2
     - vbp was the beta multiplier's 50 µA diode under about 9 pF of mirror gates. The tank's
       start-up kick took some 60 ns to leave it, and the tank climbed 0.1 to 0.17 MHz a
       reference period through the transistor run, as fast as the loop corrects a 10-step
       step, so row ``lock_typical`` was missed at tt and N = 32.
     - serious
     - vbp from an 8-unit diode on its own NMOS mirror (400 µA), outside the multiplier.
     - Loop bench: ``drift_steps``; rows ``lock_typical`` and ``model_agreement``. Status:
       built; the DCO alone settles within 0.03 MHz a period from 33 ns at tt, and the loop
       bench runs of this release lock at every corner and N with a drift of 0.005 to
       0.054 step a period.
   * - T-3
     - At ff and −40 °C the loop's fit deck found no operating point. The varactor model
       printed the errors, but the cause is the counter's twelve bistable toggle stages, which
       gmin stepping cannot settle at that leakage; without the counter the point is found.
     - serious
     - The fit and loop decks start the counter's outputs cleared by ``.ic``, as after clr.
     - Loop bench at ff; rows ``lock_corners``, ``count_selftest``, ``model_agreement``.
       Status: built; the fit and loop decks find their operating points at ff, and the
       runs of this release lock at ff for both N.
   * - T-4
     - At ss the slower reference buffer moves the TDC's zero about 30 ps later, so the two-point
       fit at 100 and 250 ps read a count of 0 at its first delay and the setpoint and the step
       came out wrong.
     - serious
     - Delays chosen per corner (ss 175 and 325 ps), and the bench fails when a count lies at
       either end of the thermometer.
     - Loop bench at ss. Status: built; the fit reads 13.6 ps at ss and both runs lock.
   * - T-5
     - The loop bench gave its model the fine range's slope over coarse codes from the tt fit
       about code 305; at ff the preset for 3.72 GHz is code 65, and that slope turned the
       range's sign within the coarse range, so the model refused to run.
     - minor
     - The loop bench, which fits one coarse code, holds the fine range constant over coarse
       codes in its model runs.
     - Loop bench at ff and N = 31. Status: built; the run's model figures were taken again
       from the same simulation output and it locks.
   * - T-6
     - The trim set the secant gain at whatever code the acquisition ended on. The bank is
       convex (local gain at code 768 is 1.29, 1.46 and 1.64 times that at 256 at ss, tt and
       ff), so each retrim moved the lock code and the next reading sent I1 back. Cold starts
       in the model bench needed three retrims and took up to 20.9 µs at tt and 23.6 µs at
       ff, and two of 72 at ss ended at I1 code 63.
     - serious
     - Each reading is referred to mid-code through the bank's fitted curvature before the
       5% test and the retrim (review G-1 to G-6 below).
     - Row ``lock_time``; logic bench sweep. Status: built.
   * - T-7
     - The band tracking of the central quarter broke four checks of
       ``benches/logic/loop_tb.sv`` (pull-in, quiet in lock, phase step peak and settling),
       because the bench's behavioural DCO had no coarse code, and ``make test`` passed with
       them failing.
     - serious
     - The bench's DCO takes the coarse code at the band step register's reset value, and
       ``benches/logic/run.sh`` exits non-zero on any failed check, lint warning or latch.
     - ``make test``. Status: built; the 4 checks pass.

Review of the gain referral
---------------------------

Before the referral was built, a reviewer given only the specification and the plan worked
cases through it and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - G-1
     - The measurement accepted a held code anywhere in 256 to 763 and the locked state
       stayed there, so with the mid-code gain trimmed the gain at lock is G*/(1 − κu)²,
       1.29 G* at code 763 at ff.
     - serious
     - Measure only with the code inside the band-tracking window (384 to 639).
     - Logic bench sweep; rows ``bandwidth`` and ``peaking``. Status: built; the
       measurement and the locked state share the window.
   * - G-2
     - The local gain at the window's ends is −6/+7% (ss), −9/+10% (tt) and −11/+13% (ff)
       of the mid-code gain, which with the plan's other terms leaves about 0.74 and
       1.28 MHz at ff.
     - serious
     - Kp and Ki scheduled by (1 − κu)² from the same register.
     - Rows ``bandwidth`` and ``peaking`` at both ends of the window in the model bench.
       Status: open; no gain schedule is built, and the model bench's figures at the
       window's ends are the measure of it.
   * - G-3
     - The window spans about 0.24 of the fine range, so a coarse step near the plan's
       limits (2 MHz, or 0.45 R) is wider than the window and tracking would chatter
       between two bands.
     - serious
     - A coarse step well inside the window at every corner, asserted in a bench.
     - Status: open. The fitted laws of this release give a window of 2.36, 3.12 and
       2.00 MHz against coarse steps of 1.82, 2.09 and 1.47 MHz at tt, ss and ff (model
       bench fits), so a band move lands inside; no bench asserts it yet.
   * - G-4
     - The band step is read from the secant at the measuring code and applied at the
       window's edge, which differ by up to 20% at ff.
     - minor
     - Refer the band reading to mid-code and convert it at the edge.
     - Logic bench case ``band_step``. Status: open; with the measuring window narrowed
       to 384 to 639 the difference is at most about 13% at ff.
   * - G-5
     - With the tt value of κ at ss and ff, the referred reading still moves by about 12%
       over 256 to 763, so the trim can hunt again.
     - serious
     - Narrow the measuring window (G-1), and run cold starts with the reset κ at ss and ff.
     - Status: checked in the model with the CI fits of the last release; with the reset
       value (25) every cold start locked, in at most 18.4 µs at ss and 19.3 µs at ff
       (the model bench writes the fitted value).
   * - G-6
     - A register value of 128 or more drives the referral factor to zero or below.
     - minor
     - A 6-bit field, and the factor saturated at zero.
     - ``register_read_back`` in the logic bench. Status: built.

Review of the I1 DAC rework
---------------------------

A segmented DAC (37 + code units below code 32, 69 + 2 (code − 32) above, 3.5:1 at steps
under 3%), a 1:8 mirror and a top current of 5.4 mA were proposed for P-3, from DCO runs with
an ideal I1 source (DCO notes, I1 range study). A reviewer given only the specification and
the plan worked cases through the proposal and reported the faults below. The proposal is not
built in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D-1
     - One trim exponent cannot follow a law that is about I1^0.4 below 2 mA and I1^1.0
       above, so the first pass from 0.7 G* overshoots to the DAC's top, and an end code
       set calfail at once.
     - serious
     - Hold the code to 1 to 62 and set calfail only when a code at that limit asks to go
       further.
     - Logic bench case ``trim_0.7_gstar``. Status: built; the case passes at tt (code 62).
   * - D-2
     - At the top codes the main pair carries Itop − I1, 0.24 mA at code 63 with 5.4 mA, and
       the gain stops rising with I1 (runs at 4.4 to 5.2 mA gave 13.6 to 14.1 kHz at tt).
     - serious
     - I1 at most about 0.85 Itop at the top code, or a larger Itop, and the law measured to
       the top code with the real DAC and mirror.
     - DCO bench at the largest code. Status: open, listed under ``i1_dac_range``.
   * - D-3
     - The model's law is fitted at I1 codes 8, 28 and 48 and extrapolated where trims land
       (up to code 62).
     - minor
     - Fit over the whole DAC.
     - Model bench. Status: open.
   * - D-4
     - Under unit mismatch (4% a unit assumed) the 32-to-33 step of the upper segment exceeds
       3% in most samples, and the 31-to-32 step reverses in 0.09%.
     - minor
     - More fixed units, or a common-centroid block.
     - ``benches/i1dac_tb.sp`` on mismatch samples. Status: open; the proposal now has 37
       fixed units (largest step 2.95% at ff without mismatch).
   * - D-5
     - At code 0 at ss the amplitude falls to about 0.55 V (0.48 V at 1.2 mA measured).
     - minor
     - Run the DCO and divider at code 0 at ss, or keep manual codes away from it.
     - Status: run on the DAC rework (branch dac), not on this release's DCO. DCO runs with
       the divider traced at ss found no feedback edge at codes 0 to 16 in the 3.84 GHz band
       and at codes 18 and 21 in the 3.72 GHz band, where the rework's trims at ss and
       N = 31 land (S-1). The ac-coupled first divider cell of branch div runs at code 0 in
       the 3.84 GHz band (0.57 V) and at code 21 in the 3.72 GHz band (0.65 V), and stops at
       code 0 in the 3.72 GHz band (0.42 V).
   * - D-6
     - A 5.4 mA top current breaks the plan's 3.5 to 5 mA range and the DCO's 8 mW budget.
     - minor
     - Budget updated with the rework. The specification's 90 mW is far from reached.
     - Row ``power``. Status: open.

Findings of the DAC rework's corner runs
----------------------------------------

Runs of the merged DAC rework at the corners, outside sign-off (divider and DCO notes), found
the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S-1
     - The first divider cell took the tank nodes at DC (1.2 to 1.45 V), which left its clock
       pairs under about 0.15 V of drain-source voltage. At ss it stopped below about
       0.8 V of tank swing, at I1 codes up to 21, where the model bench trims the part at
       N = 31. The divider bench drove the cell at 0.8 V DC and never showed it.
     - serious
     - The clock is coupled through 450 fF and biased at vdd/2 through 10 kΩ, and the
       divider bench drives the cell at 1.3 V DC and 0.6 V peak differential.
     - ``benches/div_tb.sp`` at tt, ss and ff (divides by 32.00 at each); DCO runs with the
       divider traced (D-5). Status: built on branch div, not merged; not run on this
       release's DCO. On that branch the loop presets moved by 2 to 3 coarse codes with the
       lighter tank load (fit runs of the loop bench's first part).
   * - S-2
     - The model bench's law runs measured from 9.5 ns after start-up, while the bias
       settles with a time constant near 10 ns: at ss and code 32 the tank fell 10 MHz from
       9.5 to 40 ns. The fit's straight drift line hid the shape of the bank. Measured after
       the bias settled, the bank at ss and code 32 is steeper at mid-code than on average
       (7.1, 7.9, 10.0 and 9.5 kHz a code over its four quarters, in 12 ns states), so its
       range falls short of 1023 times its slope at mid-code, which the law's bank
       kdco·u/(1 − c·u) cannot give, and the fit failed at ss.
     - serious
     - The first state of each law run lasts 41 ns. Where the measured range falls short,
       the law keeps the fitted slope at mid-code, where the loop locks, with a straight bank,
       and the fit prints the shortfall (``fit_range_short_pct``). A law that follows the
       flattening is not built.
     - Model bench at every corner; ``model/tests/test_fit.cpp``. Status: built on branch
       div, not merged; this release's law runs measure from 9.5 ns as before. On that branch
       the model bench gave lock_us 13.85 at tt and 18.93 at ss. In the 12 ns states the codes moved a further 0.1 to 0.2 MHz after the bench's window of
       3.5 to 5 ns, which the law runs still carry.
   * - S-3
     - In the CI run of the rework's merge the loop bench at ss and N = 31 drifted 0.129
       step a period before the step (limit 0.1) and its loop gain from the transistor edge
       times was 22.8% below the model's, so lock_corners and model_agreement were missed;
       at tt the drift was −0.097 step a period. DCO runs at ss in the
       3.72 GHz band with the divider running and the fine code held
       (``benches/dco_law_tb.sp``, twenty 5 ns states) point to the cause: the rework's DCO at
       I1 code 36 started 11.0 MHz above its settled frequency at 9.5 ns and was still
       2.0 MHz above it at 24.5 ns, where this release's DCO (I1 code 28) started
       5.8 MHz and 1.4 MHz above; both settle by about 50 ns. The loop bench's periods
       before the step (25 to 67 ns) fall on that settling.
     - serious
     - Not built; candidates are a bias that settles faster after start-up (the rework adds
       gate capacitance on vbp with its 120-unit top source and DAC) and a longer settle
       before the held run.
     - Loop bench at every corner. Status: open; the rework is reverted in this release and
       listed under ``i1_dac_range``.

Review of calibration, model and corners
----------------------------------------

The release that met the rows of use cases 1 to 3 was read as built, its CI was run again on a
clean clone, and the fine bank, the DCO at the top I1 codes and the I1 law at ss were measured
in short runs outside the project's benches. The amended plan was then read by one reviewer
who had no part in it (C-9 to C-13). The fixes of C-1, C-3, C-4, C-6, C-8, C-10 and C-11 were
built and merged (commit 8f98d57 and the commits before it) and then reverted, because a loop
bench run at the calibrated codes missed lock at ss and N = 31 and CI could not finish within
its time (K-1, K-2 below). Those that do not depend on the fine bank are back in this
release, on the bank of identical cells (F-4), and the calibration review's notes give their
figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C-1
     - The loop bench runs I1 code 28 at every corner and N from a presets file, while the
       calibration trims to codes 18 to 48.
     - serious
     - The loop bench runs the model bench's block runs and calibration on its output's band
       (``benches/model.sh`` with ``LOOP_NDIV``) and starts the transistor run at the band and
       I1 code that the calibration ends on.
     - Built in 8f98d57 and reverted (K-1, K-2). Open, listed as ``loop_calibration_pass``.
   * - C-2
     - The fine bank steps by 11.5 to 20.8 mean steps at its upper-unit boundaries at tt and
       up to 43.5 at ss, and the model's smooth law cannot see it.
     - serious
     - Part 2 of the calibration review: a near-linear LSB that follows one unit.
     - Open, listed as ``fine_bank_linearity``.
   * - C-3
     - The model's DCO law is fitted to runs on a bias that has not settled.
     - serious
     - Law and overlap runs hold their first state for 40 ns, end on it again after 20 ns,
       and fail above 0.1 MHz of drift; the second band has a run of its own (K-3).
     - Built again: every law and overlap run drifts by 0.076 MHz at most at tt, ss and ff
       (model bench on commit c53a563, schematic). Closed.
   * - C-4
     - The bias wait (4 periods) is shorter than the DCO's settling after start-up at ss.
     - minor
     - With the faster plates, buffer bias and vbn branch of C-11 the tank is within
       0.052 MHz at 25 ns at ss, and the wait of 4 periods covers it; without them it needs 6.
     - Built again; on the bank of identical cells the tank is within 0.054 MHz at 25 ns at
       every corner and I1 code 8 to 62 (``benches/settle.sh`` on commit 875fae2, schematic),
       which the wait of 4 periods covers. Closed.
   * - C-5
     - The worst ff cold start takes three retrims on readings above the law's secant.
     - minor
     - Traced in the model: the scatter is the TDC's quantization, about 2.1% rms over 128
       weighted readings. A longer measurement triangle would halve it; not built.
     - Open, listed as ``gain_reading_scatter``.
   * - C-6
     - At code 63 the DCO's start was shown at tt only, and at ss the DCO deck with the
       buffer had no operating point.
     - minor
     - ``benches/dco_start_tb.sp`` drives vbn from iref, which gives the buffer its DC path.
     - Built again; the model bench prints the amplitude and start time at code 63 at every
       corner. Listed with ``i1_dac_range``.
   * - C-7
     - CI takes about 80 of its 120 minutes, and the planned benches are still to come.
     - minor
     - Each bench prints its wall and CPU time.
     - Open (K-1), listed as ``loop_calibration_pass``.
   * - C-8
     - At ff the TDC spans 243 ps against a DCO period of 260 to 269 ps, and 5 of 512 cold
       starts end in calfail while slipping.
     - serious
     - A TDC of 38 stages, whose 37 steps span a DCO period at 3.72 GHz and two steps at every
       corner, and lock_time and dead_calfail on the whole 512-start sweep.
     - Built again: 512 of 512 starts lock at every corner, worst 17.68, 19.04 and 19.72 µs
       (model bench on commit c53a563, model). Closed.
   * - C-9
     - The loop's gain is the bank's slope averaged over about 20 codes, which a boundary step
       or the varactor's slope moves by tens of percent.
     - serious
     - Part 2 of the calibration review.
     - Open, listed as ``fine_bank_linearity``.
   * - C-10
     - The CI time table's loop line cannot hold.
     - serious
     - A settled transistor run of 4 periods before the step and 10 after, law runs on the
       output's own band.
     - Open (K-1), listed as ``loop_calibration_pass``.
   * - C-11
     - At codes 18 to 22 the periods before the step fall inside the DCO's start-up settling
       at ss.
     - serious
     - Coarse plates of bits 5 to 8 on 36, 18, 9 and 4.5 kΩ, the buffer's gate bias settling
       in about 5 ns, vbn from its own 8-unit diode outside the beta multiplier.
     - Built again; within 0.054 MHz at 25 ns at tt, ss and ff and I1 codes 8, 28, 48 and 62
       on the bank of identical cells (``benches/settle.sh`` on commit 875fae2, schematic; DCO
       notes). Closed.
   * - C-12
     - The bank's boundaries were to be checked at tt without a trim.
     - serious
     - The model bench reads the bank as a code table at its corner and trimmed I1 (25 codes,
       each boundary kind read after its neighbour), writes it into the law of the bandwidth
       and the cold starts, and prints the boundary steps and 20-code gains.
     - At tt on commit 2c1b47a (schematic table, model): 20-code gains −4.50 to +5.31% of
       the law, boundaries 0.98 to 1.21 mean steps, bandwidth 0.91 to 1.05 MHz. In the CI
       run of d470446 the gains are within −4.50 to +5.31% and the boundaries 0.98 to 1.44
       mean steps at tt, ss and ff (model bench). Closed.
   * - C-13
     - The ss starts at N = 32 end on I1 codes 41 to 54 of 62.
     - serious
     - The bank of identical cells with its fixed Cs sized on the law runs (F-8).
     - The worst start is 14, 12 and 12 codes from either end (model bench on commit c53a563, model). Closed.

Findings while building the calibration review's fixes
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - K-1
     - With the calibration pass in each of its six runs the loop bench spent 1952 to 2185 CPU
       seconds a run before its first fit, and in the CI run of f35d142 its runs had not
       finished after signoff's 90 minutes, beside the model bench and other runs outside CI
       on the same machine. The whole CI came to about 880 CPU minutes.
     - serious
     - A codes file written by the same pass (``make loop-codes``) in place of the pass in
       CI; not landed.
     - Open, listed as ``loop_calibration_pass``.
   * - K-2
     - The loop bench at ss and N = 31, at the calibrated band 360 and I1 code 28 and lock
       code 450, two codes above an upper-unit boundary, drifted −0.127 step a period before
       the step, and its loop gain from the transistor edge times was 21.9% above the model's
       (schematic, a run of the bench outside sign-off on the settled DCO and 38-stage TDC).
       The first reading after the release lay 7.5 ps from the next three, and without it the
       drift was 0.090 but the gain error −53%, so the response is not smooth enough for the
       agreement figure at that code (C-2, C-9).
     - serious
     - The linear fine bank of part 2 of the calibration review comes first.
     - Open, listed as ``loop_at_trimmed_codes``.
   * - K-3
     - A law run that jumps 70 coarse codes and back drifted 0.35 to 0.48 MHz between its
       repeated states, a swing of the whole fine bank left the repeated state 0.1 to
       0.16 MHz low 3.5 ns after it, and a first state of 30 ns left 0.187 MHz at ss.
     - minor
     - The second band in a run of its own, the repeated states read over 4.5 ns, the last
       state 20 ns long and the first 40 ns.
     - Built in 8f98d57 and reverted with C-3.
   * - K-4
     - The planted DAC fault (bit 5 drawn as a copy of bit 4) no longer failed lock_time on
       the settled DCO: on the patched copy the model bench at ss locked all 512 cold starts
       (worst 18.30 µs), because the fitted law takes in the missing units.
     - serious
     - A circuit fault that moves a model row on the settled DCO.
     - Replaced by ``tests/faults/tdc_start_pullup.patch`` (a start-stage pull-up at the
       NMOS's width), which fails tdc_step: 41 ps at ss on the patched copy's TDC sweep. Closed.

Review of the linear fine bank
------------------------------

Before the fine bank was changed, a reviewer given only the specification and the plan worked
cases through a bank of 1.4 µm MIM tiles, 15 units of 8 tiles a side and a binary LSB of 1 to 32
tiles behind a bridge of about 258 tiles, with the fixed Cs taken out. The reviewer's figures
are hand calculations from the kit's MIM model, with estimated parasitics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - N-1
     - The Cs budget counted only the tiles. About 1.5 fF of switch, resistor, plate and wire
       load at each switched plate leaves 0.6 of a 2.4 fF cell when off, and about 85 fF more
       at the sources takes the mid-code Kdco to 0.5 to 0.7 of the estimate, so the ss trim
       runs off the DAC.
     - serious
     - Bias the plates without long poly on small tiles, count the parasitics in the Cs
       table, and adopt the bank only once the worst ss start stays 8 I1 codes from either
       end.
     - Open, listed as ``i1_headroom``. The candidate moved to 1 µm tiles and gave 1.58 times
       the present bank's range at tt and I1 code 28 (fine table bench, schematic); resized to
       units of 6 tiles (``cells/candidate/dco_fine_bridge.sp``) it gives 1.1 times on that
       bench but too little range in the oscillator's law runs (M-8).
   * - N-2
     - As sized, the LSB reached 3.74 of the unit's 4 tiles, a boundary of 4.2 mean steps,
       and 20-code windows from −10.5 to +16.3% of the law, with ideal capacitors.
     - serious
     - Size the bridge from the measured boundary, aiming at about 1.3 steps.
     - Open. The bridge is sized by transient runs, not small signal, because the two
       differ by 6 to 12 steps (M-2).
   * - N-3
     - 1.4 µm tiles move with the cap corner by +25.6% and −21.6% against about +13% for
       large plates, so Kdco falls 20% at the high cap corner against 8.7% for the present
       bank.
     - serious
     - Large plates for the bridge and the fixed part, small tiles only where they switch.
     - Taken into the candidate: switched tiles of 1 µm strips as in the coarse bank, bridge
       and fixed parts as single plates. Corners not yet run.
   * - N-4
     - Equal units leave the gain 0.73 to 1.44 of mid-code over codes 205 to 819.
     - serious
     - Kp and Ki scheduled on the upper bits, or bandwidth shown at both ends of the window.
     - Open, listed as ``fine_bank_at_corner``.
   * - N-5
     - 90 kΩ bias resistors on 1.4 µm tiles give a tile Q near 10 and most of the parasitics.
     - minor
     - MOS bias, or longer time constants.
     - Tried: MOS holds leave the plates floating or shunted (M-1, M-3). The candidate keeps
       80 kΩ across each cell's plate, one resistor a cell.
   * - N-6
     - About 1100 tiles, 120 × 120 µm, with long source routes the schematic lacks.
     - minor
     - Large plates for the bridge and fixed part, top plates on the sources, the pair at the
       bank's centre.
     - Open, for the drawn bank.
   * - N-7
     - Every deck with the bank gains 183 devices and hundreds of nodes.
     - minor
     - Measure the loop run's time a point on the new bank before adopting it.
     - Open. The fine table bench runs a code of the candidate in 21 s against 33 s for the
       present bank, whose varactor and ladder slow the transient.
   * - N-8
     - Mismatch is not a risk (boundary σ about 0.055 LSB). In the kit's subcircuit, mult
       divides the mismatch σ and does not multiply the capacitance.
     - note
     - Instance tiles one by one, never by m.
     - Taken: ``m`` on a subcircuit is not applied under the project's ngspice settings, so
       weights are strips and finger counts.
   * - N-9
     - Code-update charge and supply coupling stay far inside the spur budget.
     - note
     - Match the drivers' delays across f0 to f5.
     - Open, for the spur estimate.

Findings while building the linear fine bank
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - M-1
     - Cells whose plates float when off (NMOS holds to ground when on only) were linear in
       small signal, 1.02 to 1.13 mean steps inside a segment, but in transient the boundary
       at tt and I1 code 28 was a reversal of about 50 steps. The off plates sat near ground
       and the off switch conducted on the negative swing.
     - serious
     - Hold the off plates at the source level through a resistor across each plate.
     - Fine table bench, schematic. Built in the candidate.
   * - M-2
     - With the plates held at the source level, the boundary moved with I1: −10.8, −4.9 and
       +1.65 steps at I1 codes 14, 28 and 48 at tt, +1.2 at ss (code 40) and −9.1 at ff
       (code 18). Ideal switches with fixed capacitance gave +5.2 and +5.8 at codes 14 and 48,
       MOS switches without junctions −10.5 and +0.5, and lvt switches of twice the width −13.4
       and −3.6. The on channel's capacitance to its gate loads the sources in common mode;
       behind the bridge the differential weight is a² (one quarter) but the common mode is
       not attenuated, so the LSB's 63 tiles load the sources four times as much as a unit of
       16.
     - serious
     - Feed each gate through a resistor so that it follows the common mode, and put the LSB's
       fixed part to ground so the bridge attenuates common mode as it does the difference.
     - Fine table bench, schematic, ideal gate resistors: the LSB span over the unit went from
       1.203 and 0.980 (I1 14 and 48) to 1.029 and 0.939, and to 1.036 and 0.965 with the
       fixed part to ground, the same with kit resistors. Cells switched to ground on each
       side, which load common mode and difference alike, gave 0.857 and 0.878 with their
       plates held through ideal 10 MΩ. Open, listed as ``fine_bank_linearity``: the plates'
       bias, the range and the corners.
   * - M-3
     - Shorting each tile when off (a device from plate to source) left 0.94 of the cell's
       1.50 fF, because the shorting channel's capacitance to its gate then sits on the
       source with no tile in series.
     - serious
     - Dropped.
     - AC run of one cell at tt, schematic.
   * - M-4
     - A subcircuit instance's ``m`` is not applied under ``ngbehavior=hsa``: a cell with
       m = 16 read 1.28 fF, the value of one.
     - minor
     - Weights as strips of tiles and switches of one finger a tile.
     - AC run of one cell at tt.
   * - M-5
     - The bank of this release reverses at every boundary of the tracking window at ff (I1
       code 20): 13.3, 5.6 and 4.5 local mean steps at 448, 512 and 576, with 40 cycles of
       settling a code. At tt (code 28) the boundaries are 9.5 to 14.0 steps and at ss (code 42)
       26.9 to 29.0, and the 20-code gains run from −138 to +104% of the law over the three
       corners. The admittance bench's readings at codes 0 and 1023 cannot see it.
     - serious
     - The linear bank.
     - ``make fine-window`` (schematic, outside CI). Open, listed as ``fine_bank_linearity``
       and under the row ``fine_monotonic``.
   * - M-6
     - The candidate's off plates were held at the source level through 80 kΩ, which draws
       about 5 µA a side from the sources while a cell is on, so I1 moves with the code.
     - serious
     - Each cell's plate is held by a small PMOS to a plate level at half the supply, with the
       cell's own gate: on when the cell is off, off when it is on, so no current leaves the
       sources in either state.
     - Built in ``cells/candidate/dco_fine_bridge.sp``. The boundary reversal of M-8 is the
       same with an ideal 0.9 V plate level and with four times the level's decoupling (fine
       table bench, tt, I1 code 28, schematic), so the level's droop is not its cause.
   * - M-7
     - Sized on a six-code transient (0, 447, 448, 511, 512, 1023), the candidate with units of
       6 tiles showed boundaries of +1.2 to +1.5 mean steps and a range of 6.9 fF at tt (I1
       code 28), 1.17 times the present bank's 5.87 fF. Read from their neighbours' codes, the
       same boundaries reverse: ``make fine-window`` on the candidate gave −7.7, −6.6 and −6.8
       steps at tt, −6.0 to −5.1 at ss (code 42) and −14.0 to −13.3 at ff (code 20), 20-code
       gains of −18.0 to +22.7% at tt, −13.4 to +15.4% at ss and −35.8 to +32.1% at ff, and a
       two-code run of 447 and 448 alone also reverses (+0.11 fF). A code read right after a
       jump from code 0 carries the jump's history.
     - serious
     - Size a bank only on codes read after their neighbours, as the fine window does.
     - Fine table and fine window benches, schematic, outside CI. Open, listed as
       ``fine_bank_linearity``.
   * - M-8
     - The forced-swing capacitance bench does not give the oscillator's fine range for the
       candidate. With the candidate in the model bench's law runs at tt the fine range is 6.04,
       7.20 and 7.91 MHz at I1 codes 8, 28 and 48 (k = 0.41), against 7.33, 9.79 and 12.64 MHz
       (k = 0.81) for the present bank in the CI run of c0c8dc0, although the forced-swing
       bench put the candidate's range at 1.1 times the present bank's; at ss it is 7.52,
       8.52 and 8.93 MHz (k = 0.26). The trim then does not reach its gain: 36 of the model
       bench's 72 cold starts end in calfail at I1 code 62 at tt (every N = 32 start) and 64 at
       ss. The cause is not traced. Both banks' law runs read a DCO still settling (code 512
       read 2.3 to 9.3 MHz apart within a run at I1 code 8), so these are not settled figures.
     - serious
     - Open: size the bank on the law runs of the oscillator, or find what the forced bench
       leaves out (its 1.0 V common mode, its fixed 0.8 V swing).
     - ``benches/with_candidate.sh cells/candidate/dco_fine_bridge.sp bash benches/model.sh``
       at tt and ss (model fitted to schematic runs), outside CI. Open, listed as
       ``fine_bank_linearity``.

Review of the fine-bank attempts
--------------------------------

The bridged candidate and the calibration review's revert were read as built, a thermometer
array of identical varactor-pair cells and one of one-tile MIM cells were measured in the fine
table bench at tt, ss and ff, the kit's mismatch terms of a varactor finger and a MIM tile were
read and run, and the transistor loop deck was profiled at tt. The plan was amended (identical
cells, gains scheduled on the code, a measurement step of fixed frequency) and read again by one
reviewer given only the specification and the amended plan (F-7 to F-12). F-13 and F-14 come
from the cell measured before it was built into the bank.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - F-1
     - The first bank mixed two kinds of element, MIM units over a varactor LSB on a ladder.
       At ff (I1 code 20) it reverses at all three boundaries of the tracking window (M-5), so
       fine_monotonic cannot be met with it.
     - serious
     - A thermometer array of identical cells, one cell a code step.
     - ``cells/dco_fine.sp`` is 255 one-tile cells in 19 groups, with no varactor and no bridge. The fine bench over 20 mismatch samples at tt gives a smallest step of 9.25 kHz at I1 codes 1 and 62 (schematic). Met: fine_monotonic.
   * - F-2
     - A bridge divides the differential weight of its array but not the common-mode load, and
       a cell with a node driven from the rails loads the sources' common mode at 2ω0: an array
       of identical varactor pairs with gates on the rails stepped +236 aF at code 15 to 16.
     - serious
     - Only differential capacitance between the sources switches: a tile on each source, a
       floating switch between the plates, the plates held at the source level.
     - Built as the fix says; one hold a side a group. Every step of the forced-swing table at tt and I1 code 28 is positive (13.7 to 20.4 aF, schematic, fine-bank notes).
   * - F-3
     - One w = 1, l = 0.18 varactor finger has σ(Cmax − Cmin) of about 55%, so about 2% of
       one-finger cells step backwards; a 1 × 1 µm MIM tile has σ 0.41%.
     - serious
     - MIM tiles only in the bank.
     - No varactor in the bank; fine bench, 20 samples (F-1).
   * - F-4
     - The revert of the calibration review's fixes also took out the fixes that do not depend
       on the bank, and the release again ended 5 of 512 ff cold starts in calfail while
       lock_time, judged on 72 starts, read met.
     - serious
     - The 38-stage TDC, the settled DCO, the settled law runs with their drift check, the DCO
       at I1 code 63 and the 512-start sweep are back; the loop bench keeps its presets.
     - Built: 512 of 512 cold starts lock at every corner (worst 17.68, 19.04 and 19.72 µs), law runs drift 0.076 MHz at most (model bench at tt, ss and ff on commit c53a563 (schematic and model)). On the first bank the loop at ss and N = 31 failed again (E-3).
   * - F-5
     - The loop deck has 2,161 BSIM4 devices, 1,190 in the TDC, and a period costs about
       82 CPU s; the calibration pass cost 33 to 36 CPU minutes a run.
     - minor
     - The bank adds few devices (groups share their drivers where a run shows them equal);
       the pass stays outside CI until it fits its line.
     - One switch, one driver and one hold a side a group, 57 MOSFETs in the bank; a law run costs about 250 CPU s (E-1). The loop deck on the new bank was not profiled; each loop run prints its CPU time.
   * - F-6
     - A one-tile cell moves the tank about as much as several first-bank codes, so at the old
       G* the trim would run to the bottom of the DAC and 1,023 cells would span over 35 MHz.
     - serious
     - An 8-bit word, the fixed Cs sized up and G*, Kp and Ki scaled with the step.
     - 8-bit word, G* 2.8 kHz/ps at N = 32, Kp 57/8 and Ki 145/4096 of a code a step. The step from the admittance is 28.8 to 43.3 kHz over corners (model bench at tt, ss and ff on commit c53a563 (schematic and model)). Met: fine_step.
   * - F-7
     - The gain measurement's ±256 codes leave an 8-bit bank and saturate the TDC above
       1.29 G*.
     - serious
     - A step of about ±2.5 MHz (about ±91 codes), the held code that far inside the bank.
     - Steps of +92 and −90 codes about a centre κ·91² codes below the held code, and +65/−63 scaled by 91/64 where a band move straddles the window. Logic bench at 0.7 G* and 1.4 G* passes at tt; on the ss parameter set the 0.7 G* case ends at I1 code 62 in calfail, as on the 10-bit word (outside CI, logic notes).
   * - F-8
     - Scaled naively, the trim would land on I1 codes 0.7 to 20.7, below the 8-code margin.
     - serious
     - The cell and fixed Cs sized so that G* falls on about today's codes.
     - Fixed Cs of 17.5 µm. The trim lands on I1 codes 18 and 24 at tt, 28 and 46 at ss, 15 and 20 at ff, and the worst cold start is 14, 12 and 12 codes from either end (model bench at tt, ss and ff on commit c53a563 (schematic and model)). 18.9 µm, sized on the forced table, put ss at the DAC's top (E-2).
   * - F-9
     - Identical cells are equal in Cs, not in frequency; over the central 60% the local gain
       runs −22% to +34% of mid-code.
     - serious
     - Kp and Ki scheduled on the code by (1 − κu)², Kp with 3 fractional bits or more.
     - Kp and Ki scheduled by (1 − κu)² in the logic, the curvature register in 2^-14 a code. Bandwidth at both ends of the tracking window 0.89 to 1.12 MHz, peaking 0.77 dB at most (model bench at tt, ss and ff on commit c53a563 (schematic and model), smooth law). On the fine table at tt (model bench on commit 2c1b47a) 0.91 to 1.05 MHz and 0.76 dB at most (C-12).
   * - F-10
     - One switch and driver a cell and a local decoder would add up to 1,800 devices to the
       loop deck.
     - serious
     - Groups of at most 16 cells, 19 group inputs, the decode in the logic.
     - 19 group inputs, the decode in the logic (``fine_groups``), each group's switch and driver one n-finger device.
   * - F-11
     - A tile's σ was taken from the kit's other model copy (2.8%/√area).
     - minor
     - The combined models that the benches read give 0.47%/√area; groups stay at 16 cells.
     - Checked against the header the benches include. Closed.
   * - F-12
     - Stale figures in the plan.
     - minor
     - Corrected in the plan.
     - Closed.
   * - F-13
     - A one-tile cell is about 7.4 first-bank codes (30 aF at tt and I1 code 28), and its
       step grows with I1.
     - serious
     - The Cs at the lock code about 1.35 times the first bank's.
     - Fixed Cs 17.5 µm (F-8).
   * - F-14
     - One minimum inverter for a whole group made a cell in a group of 8 or 16 weigh 37 aF
       against 30 aF alone, and the carries 1.4 to 2.7 mean steps.
     - serious
     - A group is n cells' worth of driver, so every gate sees the same impedance; tables are
       read with each code after its neighbours.
     - A group's inverter is n cells' worth. In the forced table at tt the 16-cell carry at 127 to 128 is 1.24 mean steps and the lone cell of g0 weighs 0.8 to 0.95 of a cell in a group; open, listed as ``fine_bank_linearity``.

Findings while building the bank of identical cells
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - E-1
     - With a switch, a driver and a hold on every cell the bank made a law run cost 1,365 CPU
       s and a loop deck point 215 ms, against 42 ms on the first bank; with a hold on every
       plate alone a law run still passed 770 CPU s. Each of the kit's high-ohm poly
       resistors is a nonlinear expression with four further elements, and the bank had 510.
     - serious
     - One hold a side a group, drawn for the group's parasitic to the substrate.
     - Model bench law runs about 250 CPU s (commit c53a563). Closed.
   * - E-2
     - Sized on the forced-swing table for 27 kHz at tt and I1 code 28, a fixed Cs of 18.9 µm
       put the trim at I1 codes 28 and 47 at tt and 44 and 62 at ss, where 136 of 512 cold
       starts ended unlocked; the oscillator's step at the lock code is smaller than the
       forced table reads (as M-8). At ff the fit found no curvature for a range shorter than
       the mid slope times 255.
     - serious
     - The fixed Cs sized on the model bench's law runs: 17.5 µm.
     - Model bench at every corner (F-8). Closed.
   * - E-3
     - The restored calibration fixes on the first bank failed the loop bench at ss and
       N = 31 from the presets (band 360, I1 code 28, lock code 450): drift −0.127 step a
       period, not locked (commit 1839d62, schematic).
     - serious
     - The restored fixes land with the bank of identical cells only. Its edges show the
       bench fault of E-4 (the first edge after the release 7.5 ps from the next two, as the
       dither codes 3, 7 and 7 give), which was not known when it was filed.
     - Loop bench at ss and N = 31 on the new bank (README); the first bank was not run again.
       Closed with E-4.
   * - E-4
     - On the bank of identical cells the loop bench drifted −0.150 and −0.144 step a period
       at tt and −0.129 and −0.131 at ss (N = 31 and 32) before the step, and did not hold
       lock, with model agreement of 20.2, 28.1, 15.6 and 15.5% (commit 7d9102a, schematic).
       The bench read the phase at the reference buffer's output, whose delay moves by the
       dither code (1.61 ps a code at tt); the codes of the four edges before the step were
       3, 7, 7 and 6, so the fitted "drift" was the dither sequence. Against the reference pin
       the feedback edge moved by 0.3 ps over the same edges.
     - serious
     - The phase is read against the reference pin less the buffer's delay at code 0, both
       fitted from every edge of the run with the dither code read from its lines; the first
       edge is placed on the logic's zero for its code, and the model runs with the measured
       dither step (loop notes, "Judgement").
     - Loop bench at tt and N = 32 on commit 4a14634 (schematic): drift 0.009 step a period,
       first edge 0.154 step from the setpoint, lock held, model agreement 5.97%. In the CI run
       of d470446 every corner and N held lock, drift 0.003 to 0.011 step a period, model
       agreement 6.0 to 17.3%. Closed.
   * - E-5
     - The reference buffer's dither step is 1.61 ps at tt, 0.169 of the 38-stage TDC's step,
       where the logic adds 1/8 of a step back a code; the dither loads were sized for the
       32-stage TDC. A reading then carries up to 7 × 0.044 = 0.31 step of error that follows
       the dither sequence (loop bench at tt and N = 32 on commit 4a14634, schematic).
     - minor
     - The dither stage sized for 1/8 of the TDC's step at every corner, with the gap bench
       and the jitter estimate.
     - The loop bench prints ``dither_step_tdc_steps`` and the model runs with the measured
       step. Open, listed with ``second_review_case_1``.
   * - E-6
     - The model bench's fine table ran at a 10 ps step, measured on an earlier bank and not
       again on this one; on this bank 3 to 10 ps read a code's step wrong by up to 20 mean
       steps (code 64 read 57.54 fF after 63 and 57.14 fF after 65 at 10 ps), and its first
       run printed 20-code gains of −95 to +99% (commit 3919943, schematic).
     - serious
     - The table at 2 ps, where 16 and 40 cycles and a code read twice agree to ten digits.
     - Model bench at tt on commit 2c1b47a: gains −4.50 to +5.31%, 164 CPU s for the table.
       Closed.

Findings on the work after this release
---------------------------------------

The calibrated loop bench, the drawn fine bank with its admittance bench, the logic's flow and
the DCO noise bench were built on branches after this release and are kept in its history
(commits 52344ca, 90b0f13 and 0239a86). None of them is in this release, because the one CI
run of the calibrated loop with the drawn bank (commit 09de6fb) did not pass.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - W-1
     - In the CI run of 09de6fb the admittance bench of the drawn bank had not finished its
       24 runs a corner after its 20-minute time-out, beside the models configuration's loop
       runs; run alone on the extracted cell it takes 5.5 to 8.7 minutes a corner.
     - serious
     - A time-out of 60 minutes (commit 52344ca), and the two configurations side by side in
       CI (09de6fb).
     - Not yet run in CI. Open, listed as ``layout_dco_fine``.
   * - W-2
     - At ss and N = 32, at the calibrated codes (band 418, I1 code 46, lock code 145), the
       held run released div_rst at 0.560 of a tank cycle, next to the falling crossing, since
       the fit runs' tank phase misses the loop deck's by up to 0.3 cycle. The transistor run,
       released on the crest, counted one DCO cycle fewer: its first edge lay 20.9 steps (one
       DCO period) early, the loop slipped and lock was lost (CI run of 09de6fb, schematic).
       The other five calibrated runs locked.
     - serious
     - A second held run at the corrected shift whenever the first release lies more than
       0.1 cycle from the crest, so that the placement comes from a release at the crest.
     - ``benches/loop.sh ss 32`` on commit 1cd857a (schematic, beside three other runs):
       first release at 0.560, second held run released at 0.250, lock held, drift −0.0022
       step a period, model agreement 2.07%, count 128. Closed by that run.
   * - W-3
     - The loop bench's calibration pass costs 980 to 1,100 CPU s a run in CI (the plan allows
       10 CPU minutes), and with it the six loop runs took 3,808 to 4,062 s of wall time beside
       the model bench and the drawn bank's configuration (CI run of 09de6fb).
     - serious
     - Fewer law-run states or I1 codes in the pass, or a shared pass for both N at a corner.
       The pass's law runs away from the reference I1 took fine codes 0, 128 and 255 only
       (commit 14050c5). Since commit f950b17 the model bench's pass runs once a corner and
       both loop runs read it (Q-9), so a loop run spends no CPU on law runs where the pass
       ran before it.
     - ``benches/loop.sh ss 32`` on commit 1cd857a, before that change: the pass cost 608
       CPU s on a machine with three other runs. ``benches/loop.sh ss 31`` on a copy of the working tree
       before commit f950b17 (the shared pass, two held runs), with the model bench at ss
       beside it reading the same pass (``pass_run_here = 0``): the loop locked at the model bench's codes (band 363, I1 25,
       lock code 151), drift 0.0023 step a period, model agreement 0.25%, count error 1
       (schematic). Open, listed as ``bench_time_lines``.
   * - W-4
     - Through the stock flow the controller misses setup by 35.9 ns at the slow corner and
       5.4 ns at the fast one: the filter path from the TDC capture register through the gain
       products, integrator and clamps to the fine groups is 86 cells deep. Hold misses by
       1.27 ns on every TDC bit, because the TDC word is valid for only 0.82 ns before its
       reset (``benches/flow.sh`` on commit f87261c, routed).
     - serious
     - The filter pipelined over its 1.5 periods of latency or made shallower, and the TDC
       word held in a register of the TDC's own clock.
     - Open, listed as ``adpll:spec:flow_setup``, ``flow_hold`` and ``flow_route``. The
       flow bench is on main as ``make flow`` (outside CI, over an hour a run). With the
       two-stage filter (H-2, H-8) and the TDC's later reset (H-3), the flow on commit 3e87036
       gives −14.67 ns of setup at slow and −0.80 ns at fast, hold met, and 0.92 ns of hold
       on the ``tdc_q`` bits, after global routing with placement-estimated wires; its
       detailed routing was not finished (flow notes). With the first stage ending at the
       picked table entries it comes within 0.02 ns of the slow corner after placement, and
       the second stage misses by 14.4 ns (Q-3). The first routed run (``make flow`` on
       commit 10a141e) has no routing violation, hold met at both corners (0.082 ns at
       fast), and setup −14.32 ns at slow and −0.43 ns at fast.
   * - W-5
     - The DCO's phase noise at 1 MHz is −100.9, −97.9 and −92.9 dBc/Hz at tt, ss and ff
       against the stretch row's −113, because the flicker of the iref beta multiplier on vbp
       reaches Itop and I1 unfiltered; the other sources give −114.5, −116.0 and −113.4
       (``benches/dco_noise.sh`` on commit 82df874, schematic).
     - serious
     - A low-pass filter on vbp to the top source and the I1 DAC, bypassed during start-up
       and calibration, and quieter I1 sinks.
     - The vbp filter with its bypass is built (H-11); the noise bench with it gives
       −114.19, −115.41 and −111.32 dBc/Hz at tt, ss and ff (DCO noise notes, "Bias
       filter"). The quieter I1 sinks are not built, and ff misses the stretch row, listed as
       ``dco_phase_noise_stretch``.
   * - W-6
     - In the loop model with its noise sources on from the first period (DCO white and
       flicker FM from the noise bench, the reference's assumed noise, 0.1 ps a TDC start and
       divider edge), the calibration at ss and N = 32 ends in calfail (cause 3) and never
       locks, where the same run without noise locks in 10.0 µs (branch jitter, commit
       2e1de7e, model). The gain reading is scattered by the TDC quantization already (C-5),
       and the noise carries it past the retrim limit.
     - serious
     - A gain reading averaged over a longer triangle, or a retrim limit set from the
       reading's scatter with noise, so that a noisy part calibrates.
     - Restated by H-1: the failing case was the I1 DAC's headroom on the tt base law, not
       the noise. Noisy cold starts at every corner in the model bench; closed by H-1's runs.
   * - W-7
     - A fine code that toggles by one code at every reference edge repeats every two
       periods, so its spur falls at half the reference frequency, where the spur bench reads
       −73.8 dBc at ss against −107.4 dBc at the reference frequency (branch spur, commit
       9905a81, schematic). The bench's ``spur_dbc`` takes the reference frequency and its
       second harmonic only.
     - minor
     - ``spur_dbc`` takes the worst tone at half, one and two times the reference frequency.
     - Built; ``spur_dbc`` is the worst of the three tones (−73.6 dBc at ss, model bench on
       commit 13bd512). Closed.
   * - W-8
     - In the CI run of commit 478d83f (branch cal) the loop at ss and N = 31 missed model
       agreement with a loop-gain error of +21.2% (limit 20%): the transistor run corrected
       4.6 to 4.9 ps a period after the step and the model 3.6 to 3.9 ps, from nearly the same
       fine codes. The loop bench gives the model a linear bank as a range of 255 Kdco, which
       awk printed to six digits (9.3698 MHz for 255 × 36.7443 kHz). With the lock code at 166
       the range then missed the linear bank's span by 3.5 Hz, and the model's root search ran
       on to the far root of a strongly curved bank, whose Kdco below the lock code was about a
       quarter too low (the model read 3716.75 MHz at code 0 where the linear bank gives
       3713.91).
     - serious
     - The model takes a range within 1 ppm of the linear span as a linear bank, with tests
       at reference codes 90, 166 and 200, and the loop bench passes the range at full
       precision (commit f62cb10). The same model inputs then correct 4.3 to 5.2 ps a period,
       within about 7% of the transistor run.
     - Model tests; the CI run of commit f62cb10.

Review of the release with the drawn bank
-----------------------------------------

The release that landed the calibrated loop and the drawn fine bank was read as built and its CI
was run again on a clean clone. The fine bank's code table was measured in the oscillating DCO
on throwaway decks, the jitter estimate and the calibration under noise were repeated on the
jitter branch's model, and the controller was timed by synthesis and static timing of the RTL and
of modified copies. The amended plan (the TDC's hold, the filter's two stages, the jitter budget
and the vbp filter) was then read by a reviewer who had no part in it. H-2, H-3, H-7 to H-10 and
H-12 belong to the controller's work through the stock flow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - H-1
     - W-6 put the calibration's failure under noise at ss. On each corner's own fit the
       calibration locks under noise from the first period (180 seeded runs at ss and 60 a
       corner at tt, ss and ff). The failing case was the tt base law with a 13.73 ps TDC
       step, whose noiseless trim already sits at I1 code 62, the DAC's top, with its reading
       0.7% above the 0.95 acceptance and a scatter of 2.2 to 2.6% (C-5).
     - serious
     - W-6 restated as I1 headroom at the DAC's top. The jitter runs take their noise from the
       first period, and the model bench runs 16 seeded cold starts a corner with every
       source on from the first period, each counted in ``lock_us`` and ``i1_margin_codes``.
     - Model bench at tt, ss and ff: ``noisy_starts_unlocked`` and ``i1_margin_codes``.
       Built; figures in the model notes and the datasheet.
   * - H-2
     - The controller misses setup at the slow corner by its structure: a reference period
       holds 15 to 18 cells there, and the whole update in one stage is −14 ns.
     - serious
     - The filter in two stages in the direct form, with the slow products as multicycle
       paths, and the flow tried without the full-adder mapping.
     - Built in the RTL: the two-stage filter, the count read from the thermometer's edge
       (five-bit majority, one-hot octal digits) instead of a population count, the gains
       and schedule refreshed every fourth period as declared multicycle paths, the platform's
       full-adder mapping off (7.9 ns better at ss unplaced on the one-stage RTL, flow notes).
       Setup at ss is not met yet; the flow's figures on the two-stage RTL are in
       ``adpll:spec:flow_setup``, and Q-3 shows why the two stages cannot both meet it. Open.
   * - H-3
     - Hold misses on every TDC bit by 1.27 ns: the word is valid for 0.82 ns after the
       capture edge while the clock tree arrives 0.66 to 1.71 ns late.
     - serious
     - The TDC's reset started 2 ns or more after the falling edge, re-arming 1 ns before the
       next rising edge.
     - Built: the reset timed by a 27 kΩ poly resistor into the gate capacitance of an NMOS
       from the start's falling edge, with a skewed detector; the TDC bench gives reset start
       2.55, 2.68 and 2.13 ns after the falling edge and rearm margins 1.40, 1.22 and 1.85 ns
       at tt, ss and ff (``benches/tdc_tb.sp points=4 missing=2`` on commit a8287d4,
       schematic). The flow's ``tdc_q`` hold constraint takes 2.0 ns, and the routed flow
       (``make flow`` on commit 10a141e) gives the ``tdc_q`` bits 0.156 ns of hold at slow
       and 1.245 ns at fast, and the whole design 0.082 ns at fast. At ss and −40 °C and at
       ff with 1.71 V and 125 °C the timer misses (TDC notes), listed as
       ``tdc_reset_crossings``.
   * - H-4
     - The jitter total was right and its parts were not: a source run alone moves the
       dither's settled pattern, so the alone runs credited the reference with 0.30 ps and the
       TDC start and divider edges with 0.07 and 0.09 ps, where the linear model gives 0.10 and
       0.016 each. The edge terms were a 0.1 ps bound, not a ``.noise`` result.
     - serious
     - ``jitter_ps`` as the mean of eight seeds with its spread; each source's part from the
       linear transfer of the model's own loop (``adpll_model --noise-parts``); the edge
       terms from ``.noise`` at the trip points of the reference buffer, the TDC's first
       stages and the retime (``benches/edge_noise.sh``); the vbp filter of H-11.
     - Model bench at ss: ``jitter_ps``, ``jitter_spread_ps`` and the ``linear_*_ps`` parts;
       the edge bench at every corner inside the model bench. Built.
   * - H-5
     - CI ran 30 to 40 ngspice processes at once on 8 cores for half an hour, so a bench's
       wall time and time-out followed the load.
     - serious
     - One pool of simulator slots as large as the cores, taken by every bench before it
       starts a simulator, across both configurations; each bench prints its CPU time and CI
       prints the total and the highest load.
     - ``benches/pool.sh`` (taken by ``benches/run.sh``, the logic's cosim and the model's
       runs); CI's closing line. Built; the CPU total against the plan's line is in the
       loop notes and ``bench_time_lines``. The TDC's flop is now a 13-transistor TSPC stage
       with its set, which halves the TDC bench's CPU time (72.7 to 86.7 s against 144.0 to
       185.2 s at the three corners, run side by side, TDC notes). The pool's waiters now
       sleep on a lock instead of polling (30 waiters took about a third of a core).
   * - H-6
     - In the oscillator the fine bank's 16-cell carries read 1.27, 1.14 and 1.53 local steps
       at tt, ss and ff where small signal reads them at 0.90, and the average step over the
       range is 25.8, 34.9 and 21.9 kHz against the admittance figure's 34.6, 43.3 and 29.9. No
       step is negative or below 0.86 of the local mean.
     - minor
     - The datasheet gives both figures with their runs; the group weights in the oscillator
       brought within ±0.1 step when the bank is next drawn (a goal, not a row).
     - The model bench's fine table. Open as a goal.
   * - H-7
     - A holding register clocked from the last stop tap does not clock when the stop edge is
       missing, so the last reading repeats with lock high and lol never rises.
     - serious
     - The TDC's reset moved later instead; a holding register only with a reference-timed
       set that makes a missing stop read full-scale late.
     - The TDC bench's case with one stop edge removed in lock reads 16, 38 and 16 ones at tt,
       ss and ff, and stop edges 1 ns after the falling edge, 50 ps into the reset and 20 ps
       before the set's release read 38 (commit a8287d4, schematic). Built.
   * - H-8
     - Two stages still miss at ss if the first is the popcount and the multiplies and the
       second a four-operand sum, a clamp and the decode.
     - serious
     - The direct form, each stage one add and one clamp, the products from tables refreshed
       by the slow path.
     - Built in the RTL (H-2); the flow's figure is ``adpll:spec:flow_setup``. Open.
   * - H-9
     - A code carried as its own accumulator forgets the proportional part at its clamp
       (gear ×4, e = 0, +8, 0 from code 128 leaves the code at 31).
     - serious
     - The integrator stays its own register.
     - Built: ``benches/logic/compare_tb.sv`` in the logic bench and ``make test`` drives the
       two-stage filter and the one-stage filter as it was with the same seeded errors at each
       gear, saturated errors at gear ×4 and e = 0, +8, 0: 12,540 periods, the codes equal one
       period later in every period, 1,895 of them at an integrator clamp.
   * - H-10
     - At 2.5 periods of latency a gain spread of ±24% spreads the bandwidth over 1.69:1
       against the 1.67:1 that 0.75 to 1.25 MHz allows, and a gain fit one period out reads G
       9 to 17% low.
     - serious
     - The gain budget spent to ±22%; the gain measurement's fit realigned to the new latency.
     - Kp and Ki scaled by 0.95 (54/8, 138/4096) and the model at 2.524 periods. The
       measurement's code steps still act at the edge where the sequencer sets them, one
       period after a reading, so its fit keeps its pairing; the logic bench's trims from
       0.7 and 1.4 G* end 0.4% and 0.0% from the target (commit 4ee0620). Bandwidth and
       peaking at every corner and both ends of the window are the model bench's rows in CI.
   * - H-11
     - A vbp filter that removes 15 dB at 1 MHz has τ ≥ 0.9 µs and settles to 1% in about
       4 µs, which would take the worst cold start past 20 µs; each retrim's I1 change would
       disturb it; a capacitor to vss would pass the spur bench's droop to the top source.
     - serious
     - The resistor bypassed during start-up and around every I1 change, the capacitor
       returned to vdd, τ in the model's cold start.
     - Built: about 400 kΩ of poly into 3.2 pF to vdd and the gates (corner 44 to 68 kHz),
       an NMOS bypass closed while lock is low, so start-up and every I1 change settle on the
       diode. Settle bench within 0.054 MHz at 25 ns at ss and 0.012 at tt and ff; spur
       −73.6 dBc at ss; power unchanged; the noise bench −114.19, −115.41 and −111.32 dBc/Hz
       at tt, ss and ff (DCO noise notes, "Bias filter"). With the bypass during
       calibration the model's cold start needs no τ; its noisy starts take the filtered
       noise, listed as ``noisy_starts_bypassed_bias``.
   * - Q-1
     - As lock rises the bypass opens and the tank steps by +7.2 to +8.6 kHz at ss, −0.8 to
       −1.0 at tt and −22.6 to −25.8 kHz at ff, about 0.8 of ff's fine step
       (``benches/lock_step.sh`` on commit 99b4136, schematic). At ss the resistor's junction
       leakage then leaves vbp 0.2 mV below the diode, a drift toward about −24 kHz over some
       15 µs (extrapolated from the run's slope). A transistor loop run starts with lock high,
       so the step falls inside it.
     - minor
     - None yet; the loop corrects a step below one fine code within its bandwidth. A
       smaller dummy mismatch at ff, or a resistor with less junction area, would reduce it.
     - The loop bench at every corner (the held and transistor runs see the same step);
       ``benches/loop.sh ss 32`` on commit 13bd512 held lock with drift −0.003 step a period
       and model agreement 12.6%. Open.
   * - H-12
     - The model's agreement with the transistor loop is one-sided: every corner and N gave a
       loop-gain error of 8.0 to 13.2% with the transistor loop the slower.
     - minor
     - Each gain of the loop fitted from the transistor run's own edges and set against the
       model's input, so that the one that carries the offset is named and mended.
     - Open. In the CI run of commit 13aa30c (two-stage filter, lean TDC) the six runs gave
       model_error_pct 1.89 and 0.99 at tt, 11.96 and 8.58 at ss and 0.74 and 3.80 at ff
       (N = 31, 32), so the offset is left at ss alone. The agreement's model has a linear
       bank (the fit runs' secant and a range of 255 times it), while the step's kick takes
       the code about 65 codes down the curved bank. Replayed on that run's saved files with
       the pass's fitted curvature in the model, the gain error became −4.8 and −0.1% at ss
       but +8.5, +9.5, +6.7 and +6.8% at tt and ff, so the curvature is not the one cause
       and the change was not kept (loop notes).
   * - Q-2
     - The flow's ABC ran without a delay target in every flow run: the flow's Makefile reads
       it from ``set clk_period`` or a literal ``-period`` in the SDC, and the SDC held the
       period in a variable named ``period``.
     - minor
     - The SDC names it ``clk_period``.
     - ``make flow-placed`` on main's RTL with the new SDC: worst setup slack −16.44 ns after
       placement at the slow corner, where the earlier runs' figures were taken without it
       (flow notes). Closed.
   * - Q-3
     - At the slow corner (ss, 100 °C, 1.60 V, 5% derate) a reference period holds about 16
       standard cells: the leanest second stage of the filter's direct form (one add of two
       registered operands, both clamps, the rounding, the step mux and the group decode)
       meets by 0.26 ns alone with ideal wires, and the first stage is full with the decode
       and the entry selection. The filter's update needs one wide add more than its two
       periods hold.
     - serious
     - None within the latency of 2.5 periods that the specification allows. With the first
       stage ending at the picked table entries (commit 969b87b) the first stage misses by
       0.02 ns and the second by 14.4 ns after placement; the calibration's paths, each two to four adds in one
       period, miss by up to 16.4 ns and can be cut into periods.
     - ``bash flow/budget/run.sh`` and ``make flow-placed`` (flow notes). Open, listed as
       ``adpll:spec:flow_setup`` after three attempts.
   * - Q-4
     - The flow's swap of adder architectures (``SWAP_ARITH_OPERATORS`` with
       ``OPENROAD_HIERARCHICAL``) stops in ``3_4_place_resized`` with ODB-0499: pins of a
       wrapped adder lie on internal module nets with no flat net.
     - minor
     - Not used.
     - ``flow/run.sh place`` with both variables on commit b6f6d32 (flow notes). Closed.
   * - Q-5
     - The logic fault's patch no longer applied once the two-stage filter read the dither
       through its tables and not through the decode's error, so the CI run of commit 77f1fb6
       failed in its faults check.
     - serious
     - The patch now puts the sign slip in the filter's dither term; the patched copy's six
       cold starts of the logic bench lock 0.83 to 0.84 step late and fail.
     - The faults check of the adpll configuration in CI.
   * - Q-6
     - A slip in the fine bank's drawing that the loop's benches would not see, since they
       simulate the schematic: a MIM unit whose top plate is left unconnected changes a
       group's weight.
     - serious
     - DRC (Magic and the kit's KLayout deck), LVS in netgen and extraction of the drawn
       bank in the dco_fine configuration, and a planted layout fault
       (``tests/faults/layout_unit_via.patch``: the via onto each plate's first unit left
       out), which LVS must refuse.
     - The dco_fine configuration's drc, lvs, pex and faults checks in CI; run alone, LVS of
       the patched layout counts 79 MIM capacitors against the schematic's 39.
   * - Q-7
     - A slip in the trim DAC's binary weights (bit 5 drawn as a copy of bit 4) makes I1 fall
       by about 23% from code 31 to code 32, against the plan's DAC of rising steps of at most
       3%, and no row catches it: the fitted law takes in the missing units (K-4).
     - serious
     - A DAC bench at tt, ss and ff (``benches/i1dac.sh``, in ``make test``) that fails a step
       that does not rise or is over 3%, and the slip planted as the second circuit fault
       (``tests/faults/i1dac_bit5_copy.patch``).
     - ``make test``: smallest and largest steps 1.04 and 2.94% at tt, 1.02 and 2.93% at ss,
       1.04 and 2.95% at ff (schematic, ideal reference); the patched copy's steps fall by
       22.85, 22.73 and 22.90%. The faults check of the adpll configuration in CI.
   * - Q-8
     - The drawn bank's fine gain at I1 code 62 is below the gain target at ss, so
       calibration ends in calfail.
     - serious
     - None yet.
     - Open: the loop benches run the schematic bank.
   * - Q-9
     - On the machine of 2026-12-24 (8 cores of a 2.0 GHz AMD EPYC under KVM) CI did not finish
       within 120 minutes: the benches took 1.8 to 2.6 times the CPU of the machine of the CI
       run of bdfc81e, the TDC fault reran the whole model bench at every corner (about 5,700
       CPU s a corner there), the model bench's pass ran three times a corner (once in the
       model bench and once in each loop run, about 1,850 CPU s each), and signoff started at
       most eight of the adpll configuration's 30 bench runs at once, so the model run at ff
       waited 90 minutes for a slot while the runs at tt and ss reached their 90-minute
       time-out.
     - serious
     - The TDC fault is aimed at a TDC bench of about two minutes (``benches/tdc.sh``: the
       model bench's sweep of stop delays at tt, ss and ff, failing a step over 15 ps); the
       pass runs once a corner in a folder named by a digest of its inputs, which the model
       bench and both loop runs read; the loop's first held run is a probe to just past the
       release; CI gives signoff ``-j 32`` for the adpll configuration, whose simulators the
       pool holds at the cores; the admittance bench runs four points side by side.
     - ``benches/tdc.sh`` on a clean and a patched copy of the working tree committed as
       f950b17 (steps of 9.57, 12.90 and 8.20 ps, and 33.8, 52.2 and 23.0 ps). The CI run
       of c4a8f19 on the slower machine took 96.2 minutes and failed on the model bench's
       time-out at ss, whose cold-start sweep queued a pool slot a model run; since d9b7e6a a
       batch of model runs holds its slots together. The CI run of d9b7e6a passed in 60.0
       minutes and 371.2 CPU minutes on a machine of the same kind that ran the unchanged
       admittance bench 2.1 times as fast. Closed for the 120-minute cut; no CI run of
       d9b7e6a on the slower machine was made. The CI run of fd5de29 on the later machine
       passed in 61.4 minutes and 429.1 CPU minutes, and the benches over their lines are
       listed as ``bench_time_lines``.
   * - Q-10
     - The shared pass of Q-9 was kept in ``build/pass`` and read again by any later run with
       the same digest. The digest does not cover the kit's model files that the header
       includes, the simulator's version or the compiled model, so outside CI an update of
       either would hand the loop bench codes and a fit made on the old ones, with checks
       shown as passed that never ran on the new; a failed pass also stayed failed until
       ``make clean``. Found by a review of the change against the specification and the plan,
       made after it was committed; sharing within one run loses no independence, because the
       plan's loop run already takes the model's and the transistor run's codes from one fit.
     - serious
     - The pass is kept in the sign-off run's own spec folder, which signoff empties at every
       run, so benches share it only within one run and no pass outlives its run; a bench run
       by hand makes its own in its own folder and removes any earlier one.
     - The CI run of fd5de29 (loop notes, Run time): at every corner the model bench ran the
       pass in ``build/signoff/adpll/spec/pass`` and both loop runs read it, and every figure
       of the model and loop benches equals that of the CI run of d9b7e6a.
   * - Q-11
     - A pass stopped part-way (a time-out) left its folder, which the next bench removed and
       ran again while the simulators of the stopped pass, holding the lock's descriptor, could
       still write into it. Found by the same review.
     - moderate
     - The pass runs into a folder named by its bench's process and is renamed when it ends,
       so only a whole pass is read, and the simulators are started with the lock closed, so
       none of them holds it once the bench and its shells have stopped. A bench takes no pool slot before it holds the lock
       (read in ``benches/model.sh`` and ``benches/loop.sh``), so waiting benches hold no slot.
     - As Q-10. A killed pass was not planted.
