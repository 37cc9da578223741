# Logic

`adpll_ctrl` decodes the TDC, runs the PI filter, calibrates the DCO, watches for loss of lock, drives the divider settings, the counter gate and the TDC dither, and holds the register block. Every register in the reference domain is clocked on the falling edge of `clk_ref`, so the TDC word is captured before its reset and every code changes half a period away from the TDC measurement. The watchdog alone has flip-flops clocked by the feedback edge. The register map and pins are in `doc/registers.md`.

| file | module | function |
|---|---|---|
| rtl/adpll_ctrl.sv | adpll_ctrl | top level |
| rtl/adpll_reset_sync.sv | adpll_reset_sync | asynchronous assertion, release on the second falling edge |
| rtl/adpll_dither.sv | adpll_dither | LFSR for the TDC start delay, and the code applied to each reading |
| rtl/adpll_tdc_decode.sv | adpll_tdc_decode | capture register, population count, error in eighths of a step |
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

in eighths of a step. A later start shortens the measured interval, which is why d is added back. A bubble still moves the count by one step at most. The TDC has 38 stages, so the setpoint of 16 ones leaves 16 steps on the early side and 22 on the late side, and e8 runs from -128 to 183. A reading of 0 or 38 ones is saturated. A reading is quiet when |e8| <= 20, which keeps the window of the undithered decode (|e| <= 2 steps, or 2.5 steps of phase).

## Filter

The integrator holds 23 bits, 13 of them fractional. Kp stays in fine codes per step and Ki in 1/1024 code per step, so on each update

integ = clamp(integ + (Ki e8 << 2g), 0, 2^23 - 1)

fine = clamp((integ + (Kp e8 << g) 2^10 + 2^12) >> 13, 0, 1023)

where g is 2, 1 or 0 for the gears. The proportional path scales with the gear and the integral path with its square, which keeps the damping of each gear. The error captured at falling edge k reaches `fine` at falling edge k + 1. While the filter is held the integrator keeps its value and `fine` keeps its own, except in two cases. While slipping and in refine, `fine` is the integrator's code, and while slipping 100 codes (about 1 MHz) are added. The TDC's unsaturated span of 37 steps covers one DCO period at 3.72 GHz and two steps at every corner, so a slip of one DCO period lands in it unless the drift over the three periods between slip decisions adds more than two steps to the slip. The creep is kept as a fallback for that case. It was the cure while the span (31 steps of 7.84 ps at ff) was shorter than a DCO period. From the 32nd slip in a row the creep is -100 codes instead, because a DCO that runs 100 codes low at the integrator's code would otherwise hold the edge still against the slips. The integrator is loaded in bias with mid-code (512) for a calibration, and with the fine start code of the registers in manual mode or with PRESET_LOCKED.

## Sequence

After reset, or when hold is cleared, the sequencer waits the bias count with `div_rst` high and the register codes at the outputs, then releases the dividers on a falling edge. With the manual bit set it goes straight to align and acquire, and with PRESET_LOCKED it goes straight to the locked state with lock asserted, gear 1x and the preset codes. Otherwise it calibrates.

| state | encoding | action |
|---|---|---|
| bias | 0 | `div_rst` high for the bias wait, or for one period before each align during calibration |
| band | 1 | binary search of coarse bits 8 to 3 by counter, bits 2 to 0 at 100 and the fine code at 512 |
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

When a calibrating acquisition ends with the integrator's code outside 384 to 639, the coarse code moves by one toward the middle, the integrator and the fine code take the band step the other way, and the acquisition goes on. Inside that window, which is also the band-tracking window of the locked state, the gain measurement starts.

### Gain measurement and retrim

The filter is held at the integrator's code c0, and the fine code is set to c0 + 260 for 8 periods and c0 - 252 for 8 periods, 16 times over (128 periods). The constant 4 codes make the ramp ends sweep a whole TDC step over the window. The phase then follows a triangle of 8 periods a side on top of an offset and a drift. The reading of rising edge k (k = 1 to 128, counted from the first step) is weighted by

c(k) = 2i - 7 for i < 8, 23 - 2i for i >= 8, with i = (k - 1) mod 16

which is the triangle less its mean. Over whole cycles the weights are orthogonal to a constant and to a ramp, so

M = -sum c(k) e8(k)

is the least-squares estimate of the gain times sum c(k) X(k) = 344,064 codes, where X(k) is the triangle in codes. At G* (1.0 kHz/ps at N = 32, scaled by N/32) M is 5973 at either N, and the same run with random phase reads it to 1.9% rms. A window with any saturated reading is rejected and acquisition runs again, and a third rejection sets calfail.

On a curved bank the mean frequency of the two steps is not that of the held code, and the phase drifts through the window. In the model at tt the drift is worth about 27 codes (one eighth of a step a period at a 7 ps step), and a bank whose step grows 2.5 times across its range drifts further. The weights remove the drift from M, but it can carry the phase out of the TDC's range. After each cycle of 16 readings, the held code is therefore moved by

r = (sum (2i - 15) e8(k) + 16) >> 5

over the readings of that cycle, as the next cycle starts. This removes 0.37 of the drift at G*, 0.74 at 2 G*. The weights of each cycle are orthogonal to a constant and a ramp of their own, so a slope that changes at a cycle boundary does not enter M. The band reading holds its code without this correction.

### Gain referred to mid-code

The bank is convex, so M depends on where c0 lies. Its law is f = f0 + K u / (1 - kappa u) with u the code less 512, and the secant over the two steps about u0 = c0 + 4 - 512 is K / ((1 - kappa u0)^2 - (256 kappa)^2). The logic scales M by that denominator, which gives the gain at mid-code, and the 5% test and the retrim use this referred reading. The referred reading is what page 1 reads back. kappa comes from the page 1 curvature register in units of 2^-16 a code (6 bits, reset 25 from the tt fit of 3.78e-4). The denominator is formed from the held code over two periods while the window runs, and the product with M is rounded and saturates at 65535.

Without it the trim hunted. At tt and ff the local gain at code 763 is 1.46 and 1.64 times that at code 256, a retrim moves the lock code by tens of codes, and the next reading then sent I1 back. Cold starts in the model bench needed three retrims and up to 20.9 µs at tt and 23.6 µs at ff, and two of 72 at ss ended at I1 code 63. The band reading still divides by the unreferred M, because its step is applied at the present code.

The target of M is 5842, which is G* x 0.978. With Kp = 20 and Ki = 102 this gives alpha = 0.0425 and rho = 2.11e-4, that is the plan's gains scaled by 0.965 and 0.961 for the logic's latency of 1.5 periods. When |M / target - 1| > 5%, retrim sets

I1 <- I1 (target / M)^(1/k)

with I1 proportional to the code plus the 34 fixed units of the DAC, and k from the page 1 register (in 1/64, reset 51 for k = 0.8). The logic does not divide or raise a power. It compares k (log2 I1' - log2 I1) with log2 target - log2 M, each logarithm from the leading one, a 64-entry table and linear interpolation, and finds the nearest code by a six-step binary search. One logarithm is formed at a time over two periods, so the trim takes 24 periods and no path holds more than one table lookup and one multiplication. When a reading falls on the other side of the target from the reading before it, the retrim takes half the step that the law gives, which damps the readings' scatter. The new code is held to 1 to 62, and calfail is set only when a code already at 1 or 62 asks to go further. One trim exponent cannot follow a law that is flatter at low I1 than at high I1, so a single pass can overshoot to an end code that the next reading pulls back from, and the first rule, where a new code of 0 or 63 set calfail at once, failed the part at 0.7 G*. Each retrim is followed by align, refine, acquisition and a new measurement, and after three retrims the last reading stands and the trim is marked unconverged. The logic does not predict the frequency shift of a retrim. Refine covers about ±30 MHz, and a shift beyond that shows as saturated readings in refine, which lead back to the band search as above.

Once the gain is accepted, the loop acquires again at 1x until 16 quiet readings, and the same measurement runs with the coarse code stepped by ±1 around its value and the fine code at c0 + 4. The band step in fine codes is then 256 times the ratio of the two readings, found by a restoring division in nine periods. It replaces the band step register for band moves, and reads back on page 1. A band reading that saturates is dropped, and the register value stays in use.

### Lock, band tracking and loss of lock

In the locked state 64 quiet readings in a row set lock. In lock every reading reaches the filter, saturated or not, and no slip is made. Before lock a saturated reading holds the filter and requests a slip, in align, acquire and locked alike.

When the integrator's code leaves 384 to 639 (the central quarter of the bank), the coarse code moves by one toward it and the integrator and fine code take the measured band step the other way, at most once in 16 periods. The decision uses the integrator's code, so a proportional kick after a phase step does not move the band.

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
| filter_tb.sv | in manual mode, the fine code against an arithmetic model on every period: latency, rounding, eighths and dither, gears, clamps of code and integrator, bubbles, gain registers, slips and filter hold on saturated readings, lock after exactly 64 quiet readings, lol after exactly 8 saturated readings in lock, register reset values and the window floor |
| loop_tb.sv | in manual mode, closed loop with a behavioural DCO (10 kHz a code), divider, dithered TDC (10 ps steps, reset window, full-scale late) and counter: release with slips, lock, frequency pull-in, a phase step, self-test at both N, loss of lock, reference stop and return, relock, lol clear, aligned releases at both N and the dead oscillator |
| cosim_tb.cir | `adpll_cosim_ivl` in ngspice through ivlng, in manual mode: release, slip and calfail times and one bit of each output field, the dither included, and of the address |
| model/logic_bench.cpp | the Verilated logic in the loop model with a parameter file (`tests/cases/model_tt.params` in sign-off), one line a case (below) |

The behavioural DCO of `loop_tb.sv` has no coarse or I1 code, so that bench and the filter bench run in manual mode, and the calibration is checked by the logic bench alone.

Lint is `verilator --lint-only -Wall`, which is clean with no waiver. Synthesis is `yosys -p "read_slang ... --top adpll_ctrl; synth -top adpll_ctrl"`, with no error and no latch (674 flip-flops, 8676 cells before mapping). No path has been timed yet. The longest are the filter update and the trim's logarithm (a table lookup and a 13 by 6 multiplication).

### Logic bench

`build/bin/logic_bench PARAMS` runs the cases on any parameter file of the loop model, and `benches/logic/bench.sh PARAMS` does the same after the reset test. Without an argument the sign-off bench uses `tests/cases/model_tt.params`. `tests/cases/model_tt.params`, `model_ss.params` and `model_ff.params` are written by `benches/model.sh` at each corner (`model.params` in its run folder) and hold the fitted DCO law, the TDC step and offset and the divider delay of the schematic runs, on the rest of `model/typical.params`. `--set KEY=VALUE` replaces a key, as in `adpll_model`.

The bench writes the trim exponent of the model's own DCO law (k = 2, from its fine gain at two I1 codes) before each calibration. A cold start passes with lock held over the last 64 periods, no calfail or lol, lock within 20 µs of reset and a lock point within a quarter step of 16 steps past the TDC offset. A trim passes when the true gain at the final codes (the model law's slope over ±256 codes) is within 8% of the target, which allows the 5% rule and the reading's noise.

| case | checks |
|---|---|
| cold start, N = 32 from coarse 0, 256, 511 and N = 31 from 0, 170, 511 | band search, refine, trim and lock as above |
| trim at 0.7 and 1.4 G* | Kdco and fine range scaled before trim |
| band step | measured band step within 10% of the model law's coarse step over its fine slope |
| dead oscillator | calfail, no lock, status reads calfail |
| reference stop | gap of 200 periods 2400 periods after reset: lol within 64 periods of the last rising edge, lock pin low, lol sticky 100 periods after the return, relock after lol clear |
| temperature drift | DCO drifting by -9 MHz over 1800 periods in lock: at least two band moves, lock held, fine code off its rails, no saturated reading |
| hold in sequence | hold during the band search holds bias with `div_rst` high and no lock, and the release locks |
| reset in sequence | `rst_n` low for 3 periods in calibration gives the reset codes, and the release locks |
| register read-back | reset values and written values of every read/write register on both pages, and the control register |

`logic_bench PARAMS --sweep` runs cold starts instead of the cases: every 32nd coarse code (`--stride` sets another), both N, div_release_cycles of 14, 19, 24 and 30, and the DCO's frequency moved by 0, 1/4, 1/2 and 3/4 of a coarse step, 512 starts in all. A start passes with lock held over the last 64 periods, no calfail or lol, lock within 20 µs and the true gain within 5% of the target. Each line gives the bandwidth and peaking of the sampled loop (Kp = 20, Ki = 102, latency 1.524 periods) at the true gain, and the bandwidth at the local gain (over 16 codes) at both ends of the band-tracking window, which were 205 and 818 when the sweeps below were run.

## Results

Figures of `benches/logic/run.sh` and `benches/logic/bench.sh`, which come from behavioural models and the C++ loop model, not from a circuit. The first table is at tt (`tests/cases/model_tt.params`).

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
| N = 32, align 0, DCO 1.5 MHz high | 15 slips, lock 241 periods after release, then a band move to coarse 255, and a mean fine code of 362.0 with the band step counted after 600 more periods (362 expected) |
| phase step of 10 TDC steps in lock | peak \|e\| 11, within 2 steps after 32 periods |
| self-test, N = 32 | W = 8 reads 128, W = 200 reads 3200 |
| half-period jump of the reference | lol after 10 periods, relock after 194 |
| reference stopped for 240.5 periods | lock low, lol 50.5 periods after the last edge |
| N = 31, align 23, DCO 1 MHz low | 1 slip, lock after 199 periods |
| N = 32, align 14, DCO 0.5 MHz high | 1 slip, lock after 203 periods |
| dead oscillator in manual mode | calfail 195 periods after release |

The logic bench at the three parameter files gives the figures below (`build/bin/logic_bench PARAMS`, model runs, on the 38-stage TDC). Each file is written by `benches/model.sh` at its corner from the schematic runs of the DCO, TDC and divider (the runs of this release, before its CI run), and the sign-off bench uses the tt file. The case at 0.7 G* fails at ss, where the fitted law gives too little gain at the DAC's top, and every other case passes at all three.

| logic bench case | tt | ss | ff |
|---|---|---|---|
| N = 32 from coarse 0, 256, 511, lock (µs) | 7.60, 7.60, 7.60 | 11.50, 11.35, 11.35 | 15.44, 12.38, 12.49 |
| N = 32, retrims | 0, 0, 0 | 1, 1, 1 | 2, 1, 1 |
| N = 31 from coarse 0, 170, 511, lock (µs) | 10.24, 10.16, 10.18 | 10.16, 10.06, 10.06 | 11.17, 10.25, 10.25 |
| N = 31, retrims | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| end codes at N = 32 (coarse, I1) | 304, 28 | 416, 45 to 46 | 152 to 153, 22 to 23 |
| end codes at N = 31 (coarse, I1) | 238, 17 to 18 | 356 to 357, 17 to 22 | 68, 20 to 21 |
| trim at 0.7 G*, gain after trim (retrims) | -0.1% (1) at I1 code 62 | calfail at code 62 (-21.8% there) | +0.6% (1) |
| trim at 1.4 G*, gain after trim (retrims) | +0.4% (1) | -1.4% (1) | -3.7% (1) |
| band step measured, from the law (fine codes) | 183, 183.5 | 184, 175.7 | 196, 188.6 |
| dead oscillator, calfail after reset (periods) | 45 | 45 | 45 |
| temperature drift, band moves | 5 | 4 | 6 |

The gain after trim is the model law's local gain at mid-code at the final codes, against the target, since the trim sets the gain referred to mid-code. The readings scatter by about 2% rms at one code, which the 5% acceptance adds to. With the 32-stage TDC the N = 32 start from coarse 0 at ff locked at 20.00 µs after three retrims, whose readings at I1 codes 28, 23 and 20 came out beyond 5% on both sides. With 38 stages the same start locks at 15.44 µs after two retrims. At 0.7 G* the first reading asks for more I1 than code 63 gives, the code is held at 62, and the second reading accepts it. Code 62 lies beyond the codes the model's law was fitted at (8, 28 and 48), and at tt the DCO's main pair carries only about 0.1 mA of the 4.0 mA top current there, so the transistor DCO is unlikely to follow the law at that code. No DCO run covers it yet (design review P-3).

### Cold-start sweep

The sweep below was run with `logic_bench PARAMS --sweep` at each parameter file, in the loop model. The gain is the model law's local gain at mid-code at the final codes against the target, and the bandwidth and peaking come from the local gain at the lock code and at the ends of the tracking window (384 and 639).

| figure | tt | ss | ff |
|---|---|---|---|
| cold starts | 512 | 512 | 512 |
| misses | 15 | 8 | 25 |
| no lock at the end (calfail while slipping) | 0 | 0 | 5 |
| worst lock of the starts that lock (µs) | 17.17 | 18.80 | 18.95 |
| starts with 0, 1, 2, 3 retrims | 253, 237, 19, 3 | 1, 471, 34, 6 | 13, 454, 42, 3 |
| gain after trim | 0.929 to 1.040 | 0.944 to 1.096 | 0.938 to 1.076 |
| bandwidth at the lock code (MHz) | 0.885 to 1.113 | 0.908 to 1.101 | 0.874 to 1.184 |
| peaking at the lock code (dB) | 0.78 | 0.76 | 0.79 |
| bandwidth at fine 384 and 639 (MHz) | 0.843 to 1.140 | 0.882 to 1.162 | 0.829 to 1.218 |
| peaking at fine 384 and 639 (dB) | 0.81 | 0.78 | 0.82 |

Every miss that locks is a gain more than 5% from the target whose last reading came within 5%, and 9 of them locked without a retrim. At tt 13 of the 15 end at N = 31 and I1 codes 14 or 15 with the gain 5.5 to 7.1% low. At ff 8 end at N = 32 on the reset code 28 with the gain 7.6% high, and the rest are 5.5 to 6.2% low or 5.6% high. The five starts at ff that do not lock end in calfail while slipping, with div_release_cycles of 24 and 30, because the TDC of that release (31 steps of 7.84 ps, 243 ps) left a gap of 17 ps against the DCO period (see Design failures).

The table above is from the 32-stage TDC. With the 38-stage TDC the sweep was run again at ff only, on the same parameter file (`logic_bench tests/cases/model_ff.params --sweep`, model). Every one of the 512 starts locks. There are 28 misses, all of them a gain more than 5% from the target (0.927 to 1.076), and the worst lock is 18.95 µs. The starts with 0, 1, 2 and 3 retrims number 9, 451, 46 and 6. The bandwidth at the lock code is 0.875 to 1.147 MHz and at fine 384 and 639 it is 0.819 to 1.217 MHz, with peaking of 0.79 and 0.83 dB.

Before the gain referral the same sweep on the typical file missed 173 of 512 starts, with the gain after trim at 0.899 to 1.241 and the bandwidth at the window's ends at 0.821 to 1.284 MHz, because each retrim moved the lock code on the convex bank and the trim hunted.

## Not built

| item | state |
|---|---|
| align count through p0 and p1 alone | not built, the align offset still goes through p1 to p4 |
| band search after a retrim from a predicted shift | replaced by the return to the band search when refine sees saturation |
| trim of the dither span from the mean reading against d | not built |
| TDC step drift rings | not built |
| Kp and Ki scheduled on the fine code | not built, the loop gain follows the bank's local slope across the tracking window |
| trim law that allows for the lock code's shift with I1 | not built, k is taken at a fixed code |

## Design failures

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

