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
     - Row ``lock_time`` with the target swept across one coarse step. Status: open, band
       search and refine are not built.
   * - DR-5
     - No divider cell had a reset, so align could not act and acquisition began at a random
       phase far outside the TDC's range.
     - serious
     - Every divider cell and retime take div_rst. Acquisition ends on \|e\| <= 2 with a
       time-out, and gear shifting speeds it.
     - The transistor loop run releases div_rst and aligns by slipping. Status: see the loop
       bench.
   * - DR-6
     - The gain measurement clipped at 2G* and the trim ended far above the bandwidth.
     - serious
     - Alternate steps of 256 codes every 8 periods, started only at \|e\| <= 2 in the
       central half, saturated windows rejected, repeated until within 5%.
     - Logic bench with the model at 0.5 G* and 2 G*. Status: open, measure and retrim are
       not built.
   * - DR-7
     - G changed after its last measurement, because a later I1 or band change moved the
       local fine gain.
     - serious
     - Every I1 or band change is followed by a refine and a new measurement, and the last
       measurement is at the final code.
     - Model cold starts with the code forced to 0.2 and 0.8 of its range. Status: open.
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
     - Row ``lock_time``. Status: open.
   * - DR-10
     - A 600,000-step transistor settle takes hours, and the CI's CPU time exceeded its
       budget.
     - serious
     - Two-run form: a behavioural settle fitted at the corner, then 20 reference periods on
       transistors from lock with W = 8.
     - The loop bench prints the time per step and the CPU time of each run. Status: see
       the datasheet.
   * - DR-11
     - Lock stayed high after the reference stopped, and a returning reference hid the slip.
     - minor
     - The lock pin is lock and not lol, and lol is sticky until cleared.
     - Stop-and-return case of the logic bench. Status: open, the watchdog is not built.
