# Logic

`adpll_ctrl` decodes the TDC, runs the PI filter, calibrates the DCO, watches for loss of lock, drives the divider settings, the counter gate and the TDC dither, and holds the register block. Every register in the reference domain is clocked on the falling edge of `clk_ref`, so the TDC word is captured before its reset and every code changes half a period away from the TDC measurement. The watchdog alone has flip-flops clocked by the feedback edge. The register map and pins are in `doc/registers.md`.

| file | module | function |
|---|---|---|
| rtl/adpll_ctrl.sv | adpll_ctrl | top level |
| rtl/adpll_reset_sync.sv | adpll_reset_sync | asynchronous assertion, release on the second falling edge |
| rtl/adpll_dither.sv | adpll_dither | LFSR for the TDC start delay, and the code applied to each reading |
| rtl/adpll_tdc_decode.sv | adpll_tdc_decode | capture register, count in two one-hot digits, error in eighths of a step |
| rtl/adpll_loop_filter.sv | adpll_loop_filter | PI filter, fine code register, measurement offsets and band moves |
| rtl/adpll_sequencer.sv | adpll_sequencer | states, band search, refine, gears, lock, band tracking, lol and calfail |
| rtl/adpll_gain_measure.sv | adpll_gain_measure | code steps and least-squares reading of the loop gain |
| rtl/adpll_trim.sv | adpll_trim | new I1 code from the gain reading |
| rtl/adpll_watchdog.sv | adpll_watchdog | feedback-domain watchdog |
| rtl/adpll_divider_control.sv | adpll_divider_control | p and ext |
| rtl/adpll_self_test.sv | adpll_self_test | counter gate and count check, also used by the band search |
| rtl/adpll_registers.sv | adpll_registers | register port, two pages |
| rtl/adpll_cosim.sv | adpll_cosim | one input and one output vector |
| rtl/adpll_cosim_ivl.sv | adpll_cosim_ivl | the same, split into words of at most 32 bits for ivlng |

## TDC decode and dither

The LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xace1) steps on every falling edge, and its low three bits are the `dither` pins. The code d is therefore steady at the next rising edge, where `ref_buf` delays the TDC start by d/8 of a step. The word of that rising edge is captured at the next falling edge together with the d that delayed it, and decoded in the following period as

e8 = 8 (ones - 16) + d

in eighths of a step. A later start shortens the measured interval, which is why d is added back.

The count is not a population count, which is ten cells deep at the slow corner. Each bit of the captured word is first replaced by the majority of the five bits around it (the word is extended with ones below and zeros above), which removes a bubble within two stages of the edge. The count is then read as two octal digits, each one-hot: the high digit from bits 7, 15, 23 and 31, and the low digit from the eight bits of the block that the high digit selects. The filter takes the one-hot digits, the rest of the logic the binary error. Both bubble patterns of the filter testbench (a zero and a one swapped at the edge, and two bits flipped two stages apart) read as the population count does. The TDC has 38 stages, so the setpoint of 16 ones leaves 16 steps on the early side and 22 on the late side, and e8 runs from -128 to 183. A reading of 0 or 38 ones is saturated. A reading is quiet when |e8| <= 20, which keeps the window of the undithered decode (|e| <= 2 steps, or 2.5 steps of phase).

## Filter

The fine code has 8 bits (0 to 255, mid-code 128), and the integrator holds 23 bits, 15 of them fractional. Kp is in 1/8 code per step and Ki in 1/4096 code per step. Both are scaled by the gain schedule S, in 2^-16. The filter has two stages. The first forms the two steps of a reading

Si = round(Ki e8 S / 2^16) << 2g

Sp = round(Kp e8 S / 2^7) << g

where g is 2, 1 or 0 for the gears, and the second adds them in the direct form

integ = clamp(integ + Si, 0, 2^23 - 1)

fine = clamp((integ + Si + Sp + 2^14) >> 15, 0, 255)

with the integrator before the update on the right, so each register is one add and one clamp from registers. The proportional path scales with the gear and the integral path with its square, which keeps the damping of each gear. Because the code is the integrator plus both steps rather than a register of its own, a clamp of the integrator does not lose the proportional part. Away from the integrator's clamps the code equals that of the earlier one-stage filter, which added the steps to the clamped integrator, and at the clamps both codes are at the rail.

The first stage has no multiplier after the TDC word. With the gain G = Ki S (or Kp S), the product is

e8 G = 64 h G + 8 l G + (d - 128) G

where h and l are the high and low digits of the count. Gx for x = 0 to 7 is a table of three registers (3G, 5G and 7G) and shifts of G, and the one-hot digits select two entries. The dither's term, with the rounding constant, is formed a period ahead from the LFSR's next code. The error captured at falling edge k reaches the steps at falling edge k + 1 and `fine` at falling edge k + 2, so the loop acts 2.5 periods after a reading, one period later than the one-stage filter. The hold of the filter follows the reading: a step is added at k + 2 only if the sequencer ran the filter at k + 1, when the one-stage filter would have taken it. The load, band move, measurement offsets and creep act at the edge where the sequencer asks for them, as before.

The gains, their tables and the schedule are refreshed every fourth period, one register a refresh: the integrator's code less 128, then S, then G and its table. Each of these paths has four periods, and the flow's constraints declare them as multicycle paths. The schedule therefore follows the code 8 to 12 periods late, and a register write of Kp or Ki takes effect within 12 periods.

Kp = 54/8 and Ki = 138/4096 are the gains of the one-stage filter scaled by 0.95 for the added period. The sampled loop (`adpll_model --small-signal`) then gives 1.030 MHz and 0.74 dB at alpha = 0.0418 and rho = 2.09e-4 with the latency of 2.524 periods, against 1.030 MHz and 0.69 dB for the one-stage filter at 1.524 periods with its own gains.

The bank's cells are equal in Cs, so its local gain follows 1/(1 - kappa u)^2, with u the code less 128 and kappa from the page 1 curvature register (2^-14 a code). The schedule is

S = round((2^16 - 4 kappa u)^2 / 2^16)

from the integrator's code, refreshed as above. Kp S and Ki S then hold the loop gain at its mid-code value across the band-tracking window. At kappa = 25, S runs from 1.25 at code 51 to 0.78 at code 204.

The code reaches the bank as 19 group outputs, registered on the same falling edge as `fine`. Groups g0 to g3 are code bits 0 to 3 and switch 1, 2, 4 and 8 cells, and g(3+t), for t = 1 to 15, is set while code bits 7 to 4 are t or more and switches 16 cells. The 8-bit `fine` port stays for the registers and the testbenches.

## Sequence

After reset, or when hold is cleared, the sequencer waits the bias count with `div_rst` high and the register codes at the outputs, then releases the dividers on a falling edge. With the manual bit set it goes straight to align and acquire, and with PRESET_LOCKED it goes straight to the locked state with lock asserted, gear 1x and the preset codes. Otherwise it calibrates.

| state | encoding | action |
|---|---|---|
| bias | 0 | `div_rst` high for the bias wait, or for one period before each align during calibration |
| band | 1 | binary search of coarse bits 8 to 3 by counter, bits 2 to 0 at 100 and the fine code at 128 |
| align | 2 | slips until a reading is unsaturated |
| refine | 3 | TDC slope over 2 periods, a coarse move, slope over 8 periods, another coarse move |
| acquire | 4 | filter with gears until 16 quiet readings at 1x |
| measure | 5 | gain reading with the filter held, then a band-step reading once the gain is accepted |
| retrim | 6 | new I1 code, then align, refine, acquire and measure again |
| locked | 7 | lock after 64 quiet readings, band tracking, loss of lock |

### Band search

Each step sets a trial code, waits two periods, and gates the counter for W = 32 periods through the self-test sequence. At the target the counter reads W floor(N/2) (512 at N = 32, 480 at N = 31), and a trial bit is kept when the count does not exceed that. One count is 7.5 MHz, and a step takes 37 periods, so the search takes 222 periods. A count of zero sets calfail, and so does a result of 0 or 63, which means that the target lies outside the coarse range. The result is placed at mid-bin (bits 2 to 0 at 100), and the dividers are reset for one period before align.

### Align and refine

After release the filter is held while a saturated reading requests a slip. The divider takes p at its next output edge, so a slip first shows in the third reading after it, and the two readings in between are not acted on. Slips therefore come every third period. During calibration the first unsaturated reading starts refine with the filter still at mid-code.

Refine takes the TDC slope from that reading and the one two periods later, and moves the coarse code by slope x refine gain / 256, rounded (refine gain in coarse codes for each eighth of a step a period, 105 at tt). It then takes the slope between the readings 2 and 10 periods after that move, which see only the new code, and moves the coarse code again. A saturated reading anywhere in refine returns to align, so a slip never enters a slope. After four returns the band search runs once more, and after a further four calfail is set.

### Acquisition

| rule | value |
|---|---|
| gears from the first update | 4x for 96 periods, 2x for 96, then 1x (Ki 16x, 4x, 1x) |
| acquire ends | at 1x with 16 quiet readings in a row |
| acquire time-out (calfail) | 1024 periods |
| slips before calfail | 64 without an unsaturated reading |

The square law for Ki comes from the loop bench. With equal gears the integral time constant stays near 200 periods in every gear, and in the N = 32 case of the loop bench lock came at fine 375 (later 388 with the dither) against a settled code of 362, with the error at up to 2 steps for the next 200 periods while the integrator caught up. With Ki at 16x and 4x the same case locked at fine 359 and settled at 362.4 (365 and 362.1 with the creep while slipping).

When a calibrating acquisition ends with the integrator's code outside the measurement window below, the coarse code moves by one toward the middle, the integrator and the fine code take the band step the other way, and the acquisition goes on. Inside the window the gain measurement starts. An integrator that sits at code 0 or 255 at 1x cannot settle, so it moves the band at once, at most once in 16 periods.

| window | codes | used for |
|---|---|---|
| measurement | 90 + s to 163 + s, with s = round(kappa 91^2 / 2^14) | gain reading with steps of +92 and -90 |
| narrow measurement | 63 + s' to 190 + s', with s' = round(kappa / 4) | gain reading with steps of +65 and -63, after a band move that jumped over the measurement window |
| band tracking | 51 to 204 | moves in the locked state |

Before trim a band step can exceed the measurement window's 74 codes (about 100 codes at 0.7 G*), so two moves can straddle it. A move toward the side that the previous move of the same acquisition came from is then not made, and the gain is read with the narrow steps where the code already is, provided it lies in the narrow window.

### Gain measurement and retrim

The filter is held at the integrator's code c0, which is first moved down by s (above), and the fine code is set to c0 + 92 for 8 periods and c0 - 90 for 8 periods, 16 times over (128 periods). The steps are about ±2.5 MHz at G*. The constant code moves the phase by 0.8 of a TDC step over the window at G*, which sweeps the ramp ends over a step's thresholds. The phase then follows a triangle of 8 periods a side on top of an offset and a drift. The reading of rising edge k (k = 1 to 128, counted from the first step) is weighted by

c(k) = 2i - 7 for i < 8, 23 - 2i for i >= 8, with i = (k - 1) mod 16

which is the triangle less its mean. Over whole cycles the weights are orthogonal to a constant and to a ramp, so

M = -sum c(k) e8(k)

is the least-squares estimate of the gain times sum c(k) X(k) = 122,304 codes (1344 times the step of 91), where X(k) is the triangle in codes. At G* (2.8 kHz/ps at N = 32, scaled by N/32) M is 5945 at either N. The triangle's phase amplitude at G* is about 4.4 steps, as it was for the steps of ±256 on the 10-bit word, so the TDC's quantization scatters M as much as before. With the narrow steps the sum is multiplied by 91/64, rounded, so both readings share one scale. A window with any saturated reading is rejected and acquisition runs again, and a third rejection sets calfail.

On a curved bank the mean frequency of the two steps is not that of the held code, and the phase drifts through the window. For steps of ±A about u0 the steps' mean matches the held code's frequency when their centre lies kappa A^2 / (1 - kappa u0) codes lower, about 13 codes at tt. The weights remove the drift from M, but it can carry the phase out of the TDC's range, and the lower step would leave the bank. The held code is therefore moved down by s as the reading starts, and after each cycle of 16 readings it is moved by

r = (3 sum (2i - 15) e8(k) + 128) >> 8

over the readings of that cycle, as the next cycle starts. This removes 0.39 of the remaining drift at G*, 0.78 at 2 G*. The weights of each cycle are orthogonal to a constant and a ramp of their own, so a slope that changes at a cycle boundary does not enter M. The band reading holds its code without this correction.

### Gain referred to mid-code

The bank is convex, so M depends on where c0 lies. Its law is f = f0 + K u / (1 - kappa u) with u the code less 128, and the secant over the two steps of ±A about u0 = c0 + 1 - 128 is K / ((1 - kappa u0)^2 - (A kappa)^2), with A = 91, or 64 for the narrow steps. The logic scales M by that denominator, which gives the gain at mid-code, and the 5% test and the retrim use this referred reading. The referred reading is what page 1 reads back. kappa comes from the page 1 curvature register in units of 2^-14 a code (6 bits, reset 25, the tt fit of the 10-bit word mapped to the 8-bit bank: 1.52e-3 a code). The denominator is formed from the held code over two periods while the window runs, and the product with M is rounded and saturates at 65535.

Without it the trim hunted on the 10-bit word. At tt and ff the local gain at code 763 was 1.46 and 1.64 times that at code 256, a retrim moved the lock code by tens of codes, and the next reading then sent I1 back. Cold starts in the model bench needed three retrims and up to 20.9 µs at tt and 23.6 µs at ff, and two of 72 at ss ended at I1 code 63. The band reading still divides by the unreferred M, because its step is applied at the present code.

The target of M is 5829, which is G* x 0.980. With Kp = 54/8 and Ki = 138/4096 this gives alpha = 0.0403 and rho = 2.01e-4, the plan's gains scaled by about 0.915 for the logic's latency of 2.5 periods (the one-stage filter had 57/8 and 145/4096 for 1.5 periods). Kp, Ki and the target are parameters of `adpll_ctrl` (PRESET_KP, PRESET_KI, PRESET_TARGET) and registers. When |M / target - 1| > 5%, retrim sets

I1 <- I1 (target / M)^(1/k)

with I1 proportional to the code plus the 34 fixed units of the DAC, and k from the page 1 register (in 1/64, reset 51 for k = 0.8). The logic does not divide or raise a power. It compares k (log2 I1' - log2 I1) with log2 target - log2 M, each logarithm from the leading one, a 64-entry table and linear interpolation, and finds the nearest code by a six-step binary search. One logarithm is formed at a time over two periods, so the trim takes 24 periods and no path holds more than one table lookup and one multiplication. When a reading falls on the other side of the target from the reading before it, the retrim takes half the step that the law gives, which damps the readings' scatter. The new code is held to 1 to 62, and calfail is set only when a code already at 1 or 62 asks to go further. One trim exponent cannot follow a law that is flatter at low I1 than at high I1, so a single pass can overshoot to an end code that the next reading pulls back from, and the first rule, where a new code of 0 or 63 set calfail at once, failed the part at 0.7 G*. Each retrim is followed by align, refine, acquisition and a new measurement, and after three retrims the last reading stands and the trim is marked unconverged. The logic does not predict the frequency shift of a retrim. Refine covers about ±30 MHz, and a shift beyond that shows as saturated readings in refine, which lead back to the band search as above.

Once the gain is accepted, the loop acquires again at 1x until 16 quiet readings, and the same measurement runs with the coarse code stepped by ±1 around its value and the fine code at c0 + 1, with no shift. The band step in fine codes is then 91 times the ratio of the two readings, rounded, found by a restoring division in nine periods. It replaces the band step register for band moves, and reads back on page 1. A band reading that saturates is dropped, and the register value stays in use.

### Lock, band tracking and loss of lock

In the locked state 64 quiet readings in a row set lock. In lock every reading reaches the filter, saturated or not, and no slip is made. Before lock a saturated reading holds the filter and requests a slip, in align, acquire and locked alike.

When the integrator's code leaves 51 to 204 (the central 60% of the bank), the coarse code moves by one toward it and the integrator and fine code take the measured band step the other way, at most once in 16 periods. The window is 153 codes wide, over twice the band step after trim (60 to 71 codes), so a move from either edge lands at least 50 codes inside the other edge, and the edges keep 51 codes (about 1.4 MHz) from the ends of the bank for the proportional path. The gain schedule holds the loop gain across it. The decision uses the integrator's code, so a proportional kick after a phase step does not move the band.

Loss of lock is flagged two ways, and the lock pin is lock and not lol.

| detector | rule |
|---|---|
| saturation in lock | 8 saturated readings in a row clear lock, set lol and restart acquisition |
| watchdog | no reference toggle seen for 48 feedback edges sets lol |

The watchdog toggles a flip-flop on every falling edge of the reference, passes it through two flip-flops clocked by the feedback edge, and counts feedback edges since the toggle last moved. On the 48th edge it sets `starved`, which reaches the pin at once, because the reference clock may be gone. A two-flop copy in the reference domain takes it over when the reference returns, and `starved` is released only after that copy is seen, so lol never drops in between. lol is then sticky until the register port clears it or reset. When the reference returns, a locked sequencer drops lock and acquires again. The feedback must run faster than half the reference for the toggle to be seen, which the coarse range guarantees.

calfail stops the sequencer where it is, with the filter held, until hold is set or the logic is reset. Its cause reads back on page 1.

## Divider settings

p and ext change only on falling edges, and each setting is held for a whole reference period. The logic assumes that the divider loads p and ext once a period, a few DCO cycles after its output edge, as the loop model does. A slip set on falling edge m is then taken by the period that starts at the next feedback edge.

On release the align setting is held for exactly one reference period. With N = 32 the first divider period is 32 + align cycles, provided that the divider's first output edge and its load of p both come within that period. With N = 31 the four cells can only shorten a period, so the offset is taken modulo 31 as a shortening of 31 - align cycles, limited to 15. A shortened period can end early enough that the next period also loads the same setting, which doubles the shortening. The align value must therefore be set from the divider bench. In `loop_tb.sv`, with the first output two DCO cycles after release and p loaded two cycles after each output edge, align 14 lands N = 32 within one slip and align 23 lands N = 31 within one slip.

## Self-test

Writing the self-test bit starts the sequence on the next falling edge: `cnt_clr` for one period, then `cnt_en` for W periods. The count is read two falling edges after `cnt_en` falls, to let the resynchronised gate and the ripple counter settle, and it passes when it lies within one of W floor(N/2) (16 W at N = 32, 15 W at N = 31). W is taken when the test starts. The band search uses the same sequence with W = 32, so after a calibration the count registers and the self-test flags show its last step until a self-test is run.

## Testbenches

`benches/logic/run.sh` builds and runs the Icarus benches, the cosim deck, lint and synthesis in `build/logic/` (or `RUN_DIR`) and prints the figures. It exits non-zero when a bench fails to build or run, or prints no figure. `benches/logic/bench.sh` is the sign-off bench `logic`: it runs the reset test and the logic bench, and prints `unknown_outputs`, `failures` and `lol_periods`.

| bench | checks |
|---|---|
| reset_tb.sv | every output bit of two instances (N = 32 with defaults, N = 31 held) is known at reset, with reset held and on both edges of 64 periods after release |
| filter_tb.sv | in manual mode, the fine code and its group outputs against an arithmetic model on every period: latency, rounding, eighths and dither, gears, the gain schedule (curvature 25, then 40 while running), clamps of code and integrator, bubbles, gain registers, slips and filter hold on saturated readings, lock after exactly 64 quiet readings, lol after exactly 8 saturated readings in lock, register reset values, the window floor and the free address 5 |
| loop_tb.sv | in manual mode, closed loop with a behavioural DCO (28 kHz a cell, counted from the group outputs, with a straight bank and the curvature register at 0), divider, dithered TDC (10 ps steps, reset window, full-scale late) and counter: release with slips, lock, frequency pull-in, a phase step, self-test at both N, loss of lock, reference stop and return, relock, lol clear, aligned releases at both N and the dead oscillator |
| cosim_tb.cir | `adpll_cosim_ivl` in ngspice through ivlng, in manual mode: release, slip and calfail times and one bit of each output field, the dither included, and of the address; for the groups g13 set and g14 clear at code 165 (mid-code and the creep) |
| model/logic_bench.cpp | the Verilated logic in the loop model with a parameter file (`tests/cases/model_tt.params` in sign-off), one line a case (below) |

The behavioural DCO of `loop_tb.sv` has no coarse or I1 code, so that bench and the filter bench run in manual mode, and the calibration is checked by the logic bench alone.

Lint is `verilator --lint-only -Wall`, which is clean with no waiver. Synthesis is `yosys -p "read_slang ... --top adpll_ctrl; synth -top adpll_ctrl"`, with no error and no latch (771 flip-flops, 20574 cells before mapping). No path has been timed yet. The longest are the filter update, which now multiplies the error by a gain and by the 18-bit schedule, and the trim's logarithm (a table lookup and a 13 by 6 multiplication).

### Logic bench

`build/bin/logic_bench PARAMS` runs the cases on any parameter file of the loop model, and `benches/logic/bench.sh PARAMS` does the same after the reset test. Without an argument the sign-off bench uses `tests/cases/model_tt.params`. `tests/cases/model_tt.params`, `model_ss.params` and `model_ff.params` are written by `benches/model.sh` at each corner (`model.params` in its run folder) and hold the fitted DCO law, the TDC step and offset and the divider delay of the schematic runs, on the rest of `model/typical.params`. The files of this release are the 10-bit word's fits mapped by hand to the 8-bit bank (Kdco times 2.7, the range keeping its curvature over the span), as their headers say, until the model bench writes them again. `--set KEY=VALUE` replaces a key, as in `adpll_model`.

The bench writes the trim exponent and the bank curvature of the model's own DCO law (from its fine gain at I1 codes 20 and 40, and its curvature in 2^-14 a code) before each calibration, and prints both. A cold start passes with lock held over the last 64 periods, no calfail or lol, lock within 20 µs of reset and a lock point within a quarter step of 16 steps past the TDC offset. A trim passes when the true gain at the final codes (the model law's gain at mid-code) is within 8% of the target, which allows the 5% rule and the reading's noise.

| case | checks |
|---|---|
| cold start, N = 32 from coarse 0, 256, 511 and N = 31 from 0, 170, 511 | band search, refine, trim and lock as above |
| trim at 0.7 and 1.4 G* | Kdco and fine range scaled before trim; the line gives the readings taken with the narrow steps |
| band step | measured band step within 10% of the model law's coarse step over its fine slope |
| dead oscillator | calfail, no lock, status reads calfail |
| reference stop | gap of 200 periods 2400 periods after reset: lol within 64 periods of the last rising edge, lock pin low, lol sticky 100 periods after the return, relock after lol clear |
| temperature drift | DCO drifting by -9 MHz over 1800 periods in lock: at least two band moves, lock held, fine code off its rails, no saturated reading |
| hold in sequence | hold during the band search holds bias with `div_rst` high and no lock, and the release locks |
| reset in sequence | `rst_n` low for 3 periods in calibration gives the reset codes, and the release locks |
| register read-back | reset values and written values of every read/write register on both pages, the free addresses 5 and 15, and the control register |

`logic_bench PARAMS --sweep` runs cold starts instead of the cases: every 32nd coarse code (`--stride` sets another), both N, div_release_cycles of 14, 19, 24 and 30, and the DCO's frequency moved by 0, 1/4, 1/2 and 3/4 of a coarse step, 512 starts in all. A start passes with lock held over the last 64 periods, no calfail or lol, lock within 20 µs and the true gain within 5% of the target. Each line gives the bandwidth and peaking of the sampled loop (Kp = 54/8, Ki = 138/4096, latency 2.524 periods) at the local gain (over 16 codes) times the logic's schedule at the lock code, and the same at both ends of the band-tracking window (51 and 204), and the count of readings with the narrow steps.

## Results

Figures of `benches/logic/run.sh` and `benches/logic/bench.sh`, which come from behavioural models and the C++ loop model, not from a circuit. The first table is at tt (`tests/cases/model_tt.params`, the mapped file).

| figure | value |
|---|---|
| unknown_outputs | 0 |
| failures (filter, loop and cosim benches) | 0 |
| failures (logic bench) | 0 |
| lol_periods | 51.0 |
| lint_warnings | 0 |
| latches | 0 |

| loop_tb.sv case | result |
|---|---|
| N = 32, align 0, DCO 2.5 MHz high | 16 slips, lock 244 periods after release, then a band move to coarse 255, and a mean fine code of 38.5 with the band step counted after 600 more periods (38.7 expected) |
| phase step of 10 TDC steps in lock | peak \|e\| 10, within 2 steps after 34 periods |
| self-test, N = 32 | W = 8 reads 128, W = 200 reads 3200 |
| half-period jump of the reference | lol after 10 periods, relock after 194 |
| reference stopped for 240.5 periods | lock low, lol 50.5 periods after the last edge |
| N = 31, align 23, DCO 1 MHz low | 1 slip, lock after 199 periods |
| N = 32, align 14, DCO 0.5 MHz high | 1 slip, lock after 203 periods |
| dead oscillator in manual mode | calfail 195 periods after release |

The logic bench at the three parameter files gives the figures below (`build/bin/logic_bench PARAMS`, model runs, on the 8-bit word and the mapped files). The case at 0.7 G* fails at ss and stays in the bench as a listed miss: the first reading asks for I1 beyond code 62, the code is held there, the mapped law gives 22% too little gain at that code, and the next reading ends in calfail (cause 3). The same case failed at ss on the 10-bit word for the same reason. Every other case passes at all three.

| logic bench case | tt | ss | ff |
|---|---|---|---|
| N = 32 from coarse 0, 256, 511, lock (µs) | 7.72, 7.72, 7.70 | 12.08, 11.47, 11.75 | 7.81, 11.65, 8.40 |
| N = 32, retrims | 0, 0, 0 | 1, 1, 1 | 0, 1, 0 |
| N = 31 from coarse 0, 170, 511, lock (µs) | 10.55, 10.22, 13.25 | 7.16, 7.01, 10.10 | 13.60, 10.41, 10.41 |
| N = 31, retrims | 1, 1, 2 | 0, 0, 1 | 2, 1, 1 |
| end codes at N = 32 (coarse, fine, I1) | 303, 163, 28 | 415 to 416, 103 to 154, 47 to 51 | 150 to 151, 153 to 167, 25 to 28 |
| end codes at N = 31 (coarse, fine, I1) | 236 to 239, 110 to 168, 17 to 23 | 359 to 361, 105 to 168, 23 to 28 | 66 to 67, 154 to 159, 22 to 24 |
| trim at 0.7 G*, gain after trim (retrims) | -0.4% (1) at I1 code 62 | calfail at code 62 (-22.3% there), listed miss | +0.7% (1) |
| trim at 1.4 G*, gain after trim (retrims) | +2.0% (2) | -2.9% (1) | +2.4% (1) |
| band step measured, from the law (fine codes) | 64, 61.7 | 61, 59.0 | 62, 57.6 |
| dead oscillator, calfail after reset (periods) | 45 | 45 | 45 |
| temperature drift, band moves | 5 | 3 | 6 |

The gain after trim is the model law's local gain at mid-code at the final codes, against the target, since the trim sets the gain referred to mid-code.

### Cold-start sweep

The sweep below was run with `logic_bench PARAMS --sweep` at each mapped parameter file, in the loop model. The gain is the model law's local gain at mid-code at the final codes against the target. The bandwidth and peaking come from the local gain times the logic's schedule, at the lock code and at the ends of the tracking window (51 and 204).

| figure | tt | ss | ff |
|---|---|---|---|
| cold starts | 512 | 512 | 512 |
| misses | 3 | 3 | 10 |
| no lock at the end | 0 | 0 | 0 |
| worst lock (µs) | 17.93 | 19.04 | 17.95 |
| starts with 0, 1, 2, 3 retrims | 245, 232, 33, 2 | 180, 285, 40, 7 | 186, 285, 35, 6 |
| gain after trim | 0.937 to 1.102 | 0.941 to 1.071 | 0.940 to 1.092 |
| bandwidth at the lock code (MHz) | 0.931 to 1.095 | 0.935 to 1.062 | 0.934 to 1.085 |
| bandwidth at fine 51 and 204 (MHz) | 0.927 to 1.100 | 0.932 to 1.068 | 0.933 to 1.086 |
| peaking, worst (dB) | 0.75 | 0.75 | 0.75 |
| starts with a narrow reading | 0 | 0 | 0 |

Every miss locks and is a gain more than 5% from the target. With the schedule the bandwidth at the window's ends stays within 0.01 MHz of that at the lock code, where the 10-bit word without a schedule gave 0.83 to 1.22 MHz at fine 384 and 639. No start of these sweeps needed the narrow steps, because at the trimmed gain a band step (58 to 66 codes) is narrower than the measurement window. The same sweep on the tt file with Kdco and the fine range at 0.7 of the file's values (`--set dco_kdco_hz=18066.07 --set dco_fine_range_hz=4802158.1`) took narrow readings in 19 starts, all of which passed. Of its 512 starts 15 missed, and one (N = 32, coarse 288, release 14, 0.25 of a coarse step) ended in calfail at I1 code 62 (cause 3).

The cold-start sweeps of the 10-bit word (15, 8 and 25 misses at tt, ss and ff on the 32-stage TDC, 28 at ff on 38 stages) are in the history of this file.

## Not built

| item | state |
|---|---|
| align count through p0 and p1 alone | not built, the align offset still goes through p1 to p4 |
| band search after a retrim from a predicted shift | replaced by the return to the band search when refine sees saturation |
| trim of the dither span from the mean reading against d | not built |
| TDC step drift rings | not built |
| trim law that allows for the lock code's shift with I1 | not built, k is taken at a fixed code |
| a logic bench case that forces the narrow reading | not built; the path is exercised only by the sweep at 0.7 of the tt file's gain |

## Design failures

### Gain reading off the bottom of the 8-bit bank

The first gain reading on the 8-bit word held the integrator's code and stepped by +92 and -90 within 90 to 163. In a trace of the tt file with Kdco and the range at 0.7 (model, N = 32, coarse 64, release 30), the drift correction then moved the centre down by 10 codes over the reading, and the lower step reached code 0 and was clamped, so the reading was biased. The drift comes from the bank's curvature (about 14 codes at tt for steps of 91, from the law). The reading now starts with the centre moved down by kappa 91^2, and the window sits that far higher. With this change and the next, the sweeps' misses fell from 10, 12 and 34 to 3, 3 and 10 at tt, ss and ff.

### Acquisition held at the bottom of the bank

In a sweep at 0.7 of the tt file's gain over every 64th coarse code (256 starts), five starts ended with the integrator at code 0 and no lock. In the traced one (the start above) the integrator sat at code 0 after a retrim with the TDC reading -5 to -7 steps, so the loop never settled, no band move was made, and the acquisition timed out (cause 4). The 8-bit bank spans about 4.8 MHz there, against 10 MHz for the 10-bit bank. A calibrating acquisition whose integrator sits at a rail at 1x now moves the band without waiting for the quiet readings, and those starts lock.

### Gain reading drifting out of range

With `tdc_step_ps = 7` in an otherwise typical model (1.43 G* before trim), three cases failed. A cold start at N = 31 from coarse 0 ended at the slip limit after a saturated gain reading (cause 5), the trim at 1.4 G* ended 30% low after three retrims, and reset in sequence saw three saturated gain readings in a row (cause 7). The notes first put the drift down to a held code some 30 codes from the loop's mean code. The model's trace shows otherwise: before the reading the loop sat at fine 408 with e near -1, the held code was 408, and the phase still fell by about one eighth a period. The drift comes from the bank's curvature, because the mean frequency of codes 668 and 156 lies some 27 codes above that of 408.

Three changes were tried and dropped. A triangle centred on the start phase and a held code taken from the loop's mean over 16 periods each failed either the typical or the 7 ps run. Loading the integrator with a running mean of the fine code at the start of the reading, with the mean carried across band moves and frozen during the reading, failed seven cases of the 7 ps run. The slope correction once a cycle passes all fifteen cases of the 7 ps run as well as tt, ss and ff.

Applied to the band reading as well, the correction read 177 fine codes a coarse code at ff against 158.6 from the law at the final codes, and the band step case failed. It is applied to the gain reading alone. The cause was not traced.

The correction moves the centre of the steps by the code that cancels the drift, some 20 codes below the lock code at tt. On the model's convex bank the reading is then 1.6% lower than the slope over ±256 codes around the lock code (mean over 512 cold starts at tt), where it was 0.2% higher before.

### Tighter gain acceptance

To bring more trims within 5%, the acceptance was narrowed to 3% in a copy. Over 128 cold starts each at tt and ff it gave 23 and 49 misses against 20 and 40 with 5%, with more starts at three retrims (30 and 48 against 11 and 23). The misses come from the trim's hunting on a convex bank and not from the acceptance window, so the copy was dropped.

### Creep held still by a low DCO

With the ff file and the TDC step forced to 7 ps, two cold starts at N = 32 ended at the slip limit (cause 5). The trace showed 64 slips at fine 612 (the integrator's 512 plus the creep) with every reading at +16 or -16, the edge stepping across the window one way and then back. The DCO ran close to 100 codes low at code 512, so the creep cancelled its error and the edge never moved against the slips. A creep whose sign turned every 16 slips failed four cases of the 7 ps typical run, because the edge then retraces its path and covers no more than one stretch of 16 slips. The sign now turns once, at the 32nd slip, and both cold starts lock.

### Gain reading twice too large

The first measurement target took the sum of squared weights over half a cycle, so the target and every reading's scale were off by 2, and the trim drove I1 down to code 4 while the reading agreed with the target. The weights of a whole cycle are -7 to 7 and 7 to -7, whose squares sum to 336, which gives 344,064 for 128 periods. A check of the estimator against the exact phase of the offsets, with random start phase and drift, now gives 5977 against 5973.

### Band moves on a proportional kick

Band tracking first looked at the fine code. After a phase step of 10 TDC steps the proportional part alone took the code below 205, the band moved, and the loop bench took 275 periods to settle instead of 32. The decisions now use the integrator's code.

### Watchdog set and cleared from two clocks

The first watchdog set a reference-domain flip-flop asynchronously from the feedback domain. Yosys with `read_slang` refused it (multiple asynchronous loads). The feedback-domain flag now drives the pin through an OR with its reference-domain copy, and is released only after the copy has it.

### Slips stepping over a short TDC span

With a 7 ps TDC step the span of 224 ps is shorter than a DCO period. In the run at that step six of the fifteen cases ended in calfail, five of them after three saturated gain readings (cause 7), and a copy of the logic with a centred triangle ended at the slip limit (cause 5) after a saturated reading, its slips stepping over the span. The creep of 100 codes while slipping moves the edge by about 2 ps a period between slips, and with it three cases of that run failed. Those three came from the drift of the gain reading, below.

### Trim cycling between two codes

Before the damping, the trim at 0.7 G* with the target 8.4 to 9.8 MHz above the reference code cycled between I1 codes 37 and 40, which locked 150 fine codes apart and read 0.91 and 1.10 of the target, and ended after three retrims 9.1% low. Going back to the midpoint of the last two codes on a change of side instead overshot a trim at 1.4 G* (from 17 back to 23) and ended 13% high. Half the law's step on a change of side passes both.

### Band reading saturated

The band reading first followed the gain reading at once. The gain reading leaves the phase wherever the held code's residual frequency has taken it, in one case 11 steps late, and the band reading then drifted into saturation and was rejected. The loop now acquires again between the two readings.

### Stale Icarus output

Icarus 12 does not take an unpacked array parameter, and the failed build left the previous run's vvp files, which `run.sh` would have run again. The table is now a function with a case, and `run.sh` deletes its vvp and log files before building.


### Wide d_cosim port hung ngspice

The first wrapper carried the pins on a 60-bit input and a 48-bit output, as planned. ngspice hung at the start of the transient, and a test module showed that a 33-bit port hangs while 32 bits pass, because ivlng stores each port in one 32-bit word. `adpll_cosim_ivl` splits the vectors into words of at most 32 bits in declaration order, which keeps the node lists of the d_cosim instance unchanged. The 66-bit input of the 38-stage TDC takes three words.

### N = 31 align setting taken twice

With align 16 (a shortening of 15 cycles), the bench's first N = 31 period ended before the next falling edge, so the following period loaded the same setting and the release moved by 30 cycles instead of 15. The edge then needed 17 slips to reach the window. The logic cannot see when the divider loads p, so the effect is documented above and the bench uses align 23, whose shortening of 8 cycles is taken twice.

### Slips every second period overshot

The first sequencer slipped on every second period, which suits a divider that samples p late in its own period. Against a divider that loads p at its output edge, as in the loop model and the present bench, a slip first shows in the third reading, so a second slip was already on its way when the edge entered the window. A copy with that cadence fails four loop bench checks. The sequencer now passes over the two readings after each slip.

### Reset bench saw every output unknown

The first reset bench read each bit through a conditional expression inside `$isunknown`, which Icarus evaluated as unknown although the outputs were known. The bench now copies each output vector and tests its bits one at a time. A copy of the logic without the reset of `rdata` then reports 16 unknown bits.

### Slips stepping over the blind gap at ff

With 32 stages the unsaturated span at ff was 31 steps of 7.84 ps (243 ps), against a DCO period of 260 ps at 3.84 GHz and 269 ps at 3.72 GHz. A slip moves the edge by one period, so the edge could step over the span on every try, and 5 of the 512 starts of the sweep above ended in calfail while slipping. The model bench's 72 starts missed them. The TDC now has 38 stages, so the span covers one period at 3.72 GHz and two steps at every corner (TDC notes). A slip is decided on every third reading, so between two such readings the edge moves by one DCO period plus three periods of drift. The edge therefore lands in the span on its first pass whenever that drift, against the slip's direction, stays under two steps, which at ff is a DCO error under about 2.4 MHz including the creep's 0.85 MHz. A larger error, as after a retrim, still lands on a later pass in every start of the sweeps at ff, and the creep's turn stays as the fallback.

### Third retrim from the gain reading's quantization (open)

In the model bench's sweep at ff on the 38-stage TDC, 6 of 512 starts take three retrims, the worst locking at 19.15 µs (N = 32, coarse 448, release 19, 0.25 of a coarse step). A copy of the model that printed the logic's sum, its referred reading and the DCO frequency every period traced that start and the six three-retrim starts of the logic bench's sweep at ff, 28 readings in all. The sum formed from the model's exact feedback phase instead of the TDC word matches the law's secant over the two steps within 0.1% in every reading, so the loop, the drift correction and the referral add nothing. The readings from the TDC words fall 4.8% below to 6.4% above that secant. A dithered one-step TDC leaves each reading an error spread evenly over ±4 eighths (2.31 eighths rms), and the weights' root sum of squares over 128 readings is 51.8, which gives 120 of the 5842 target, or 2.1% rms. In the worst start the readings at I1 codes 28, 25, 20 and 23 read 1.064, 1.092, 0.913 and 0.961 of the target against 1.086, 1.036, 0.932 and 0.977 from the law. The second reading was 5.4% high on a gain within 5%, so the trim went on, overshot to code 20 and needed a third pass. In five of the six logic bench starts a reading on a gain within 5% likewise fell 4 to 6.4% beyond it, and in the sixth the second trim took half a step on a change of side and the third reading, on a gain 3.1% low, read 5.2% low.

Two passes as the worst need a quieter reading. Doubling the triangle's half-length to 16 periods over the same 128 readings doubles the signal against the same quantization (about 1% rms) and fits the 38-stage span (about ±4.4 steps at G*), but it changes the weights, the drift correction and the gain target, and it was not built. Narrowing the acceptance would not help, and widening it would ease the gain limit.

### The creep turned sign before the edge landed (fix on branch div)

On the I1 DAC rework's ff fit with the fixes of design review S-1 and S-2 (branch div), 2 of the model bench's 72 cold starts ended in calfail while slipping. In a model trace the edge moved 246 ps a slip cycle against an unsaturated span of 243 ps, and the creep turned sign at the 32nd slip one slip before the edge would have landed; with the creep a whole reference period takes up to about 40 slips. Creeps of 200 to 500 codes still left 2 or 3 starts unlocked. On branch div the creep turns at the 48th slip and the slip limit is 96, and the 72 starts lock at every corner of that branch's fits (model, cold starts only). This release keeps the turn at the 32nd slip (design review A-2).

### The dither-sign fault stopped applying

The planted fault `tests/faults/logic_dither_sign.patch` was written against the 32-stage decode.
Once the decode took 38 stages its context no longer matched, and the fault would have failed
as a check that cannot run. The patch was made again on the new decode, and the patched copy
fails 7 of the 15 logic bench cases.


### Filter path and TDC capture too slow for the flow

Through the stock flow on sky130hd (branch flow, commit 90b0f13, routed) the controller missed
setup by 35.9 ns at the slow corner and 5.4 ns at the fast one. The filter path from the TDC
capture register through the population count, the gain products, the integrator and the clamps
to the fine groups was 86 cells deep and arrived 45.3 ns after its clock edge at ss. Hold missed
by 1.27 ns on every TDC bit, because the TDC word was valid for only 0.82 ns before the TDC's
reset (design review W-4). The filter now has two stages with products from tables, the count
is read from the thermometer's edge instead of a population count, and the loop gains are
scaled for the added period (design review H-2, H-8, H-10). The TDC's hold is the TDC's own
(design review H-3).
