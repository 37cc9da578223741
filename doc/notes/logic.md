# Logic

`adpll_ctrl` decodes the TDC, runs the PI filter and the start-up sequence, drives the divider settings and the counter gate, and holds the register block. Every register is clocked on the falling edge of `clk_ref`, so the TDC word is captured before its reset and every code changes half a period away from the TDC measurement. The register map and pins are in `doc/registers.md`.

| file | module | function |
|---|---|---|
| rtl/adpll_ctrl.sv | adpll_ctrl | top level |
| rtl/adpll_reset_sync.sv | adpll_reset_sync | asynchronous assertion, release on the second falling edge |
| rtl/adpll_tdc_decode.sv | adpll_tdc_decode | capture register and population count |
| rtl/adpll_loop_filter.sv | adpll_loop_filter | PI filter and fine code register |
| rtl/adpll_sequencer.sv | adpll_sequencer | states, slips, gears, lock, lol and calfail |
| rtl/adpll_divider_control.sv | adpll_divider_control | p and ext |
| rtl/adpll_self_test.sv | adpll_self_test | counter gate and count check |
| rtl/adpll_registers.sv | adpll_registers | register port |
| rtl/adpll_cosim.sv | adpll_cosim | one input and one output vector |
| rtl/adpll_cosim_ivl.sv | adpll_cosim_ivl | the same, split at bit 32 for ivlng |

## TDC decode and filter

The TDC word is captured unchanged at the falling edge and decoded in the following period. The error is the number of ones minus 16, so a bubble moves it by one step at most. A reading of 0 or 32 ones (|e| = 16) is saturated, and |e| <= 2 is quiet.

The integrator holds 20 bits, 10 of them fractional. On each update

integ = clamp(integ + (Ki e << g), 0, 2^20 - 1)

fine = clamp((integ + (Kp e << g) 2^10 + 2^9) >> 10, 0, 1023)

where g is 2, 1 or 0 for the gears. The error captured at falling edge k reaches `fine` at falling edge k + 1. While the filter is held, `fine` and the integrator keep their values. The integrator is loaded with the fine start code while the sequencer is in bias.

## Sequence

After reset, or when hold is cleared, the sequencer waits the bias count with `div_rst` high, then releases the dividers on a falling edge and enters align. The two readings after release are passed over. From then on a saturated reading before lock requests a slip, and the filter is held for it. The divider takes p at its next output edge, so a slip first shows in the third reading after it, and the two readings in between are not acted on. Slips therefore come every third period. The first unsaturated reading in align starts acquire, and that reading is the first filter update.

| rule | value |
|---|---|
| gears from the first update | 4x for 96 periods, 2x for 96, then 1x |
| acquire ends | at 1x with 16 quiet readings in a row |
| acquire time-out (calfail) | 1024 periods |
| slips before calfail | 64 without an unsaturated reading |
| lock | 64 quiet readings in a row, in the locked state |
| loss of lock | 8 saturated readings in a row in lock, which clears lock, sets lol and restarts acquire with the gears |

Before lock a saturated reading holds the filter and requests a slip, in align, acquire and locked alike. In lock every reading reaches the filter, saturated or not, and no slip is made. calfail stops the sequencer where it is, with the filter held, until hold is set or the logic is reset. lol is cleared only by the register port or by reset.

## Divider settings

p and ext change only on falling edges, and each setting is held for a whole reference period. The logic assumes that the divider loads p and ext once a period, a few DCO cycles after its output edge, as the loop model does. A slip set on falling edge m is then taken by the period that starts at the next feedback edge.

On release the align setting is held for exactly one reference period. With N = 32 the first divider period is 32 + align cycles, provided that the divider's first output edge and its load of p both come within that period. With N = 31 the four cells can only shorten a period, so the offset is taken modulo 31 as a shortening of 31 - align cycles, limited to 15. A shortened period can end early enough that the next period also loads the same setting, which doubles the shortening. The align value must therefore be set from the divider bench. In the logic bench, with the first output two DCO cycles after release and p loaded two cycles after each output edge, align 14 lands N = 32 within one slip and align 23 lands N = 31 within one slip.

## Self-test

Writing the self-test bit starts the sequence on the next falling edge: `cnt_clr` for one period, then `cnt_en` for W periods. The count is read two falling edges after `cnt_en` falls, to let the resynchronised gate and the ripple counter settle, and it passes when it lies within one of W floor(N/2) (16 W at N = 32, 15 W at N = 31). W is taken when the test starts.

## Testbenches

`benches/logic/run.sh` builds and runs everything below in `build/logic/` (or `RUN_DIR`) with Icarus and ngspice from the PATH, and prints the figures. It exits non-zero when a bench fails to build or run, or prints no figure.

| bench | checks |
|---|---|
| reset_tb.sv | every output bit of two instances (N = 32 with defaults, N = 31 held) is known at reset, with reset held and on both edges of 64 periods after release |
| filter_tb.sv | the fine code against an arithmetic model on every period: latency, rounding, gears, clamps of code and integrator, bubbles, gain registers, slips and filter hold on saturated readings, lock after exactly 64 quiet readings, lol after exactly 8 saturated readings in lock, register reset values and the window floor |
| loop_tb.sv | closed loop with a behavioural DCO (10 kHz a code), divider, TDC (10 ps steps, reset window, full-scale late) and counter: release with slips, lock, frequency pull-in, a phase step, self-test at both N, loss of lock, reference stop and return, relock, lol clear, aligned releases at both N and the dead oscillator |
| cosim_tb.cir | `adpll_cosim_ivl` in ngspice through ivlng: release, slip and calfail times and one bit of each output field and of the address |

Lint is `verilator --lint-only -Wall`, which is clean. The two waivers are the unused `fb` pin and manual bit, and the encodings of the states not built yet. Synthesis is `yosys -p "read_slang ... --top adpll_ctrl; synth -top adpll_ctrl"`, with no error and no latch (247 flip-flops, 1934 cells before mapping).

| figure from run.sh | value |
|---|---|
| unknown_outputs | 0 |
| failures (filter, loop and cosim benches) | 0 |
| lint_warnings | 0 |
| latches | 0 |

The loop bench prints these figures, which come from its behavioural models and not from a circuit.

| case | result |
|---|---|
| N = 32, align 0, DCO 1.5 MHz high | 15 slips, lock 241 periods after release at fine 375, mean fine 363.4 after 600 more periods (362 expected) |
| phase step of 10 TDC steps in lock | peak \|e\| 10, within 2 steps after 30 periods, lock held |
| self-test, N = 32 | W = 8 reads 128, W = 200 reads 3200 |
| half-period jump of the reference | lol after 10 periods, relock after 194 |
| reference stopped for 240.5 periods | lock stays high during the stop, lol 9 periods after the reference returns |
| N = 31, align 23, DCO 1 MHz low | 1 slip, lock after 199 periods |
| self-test, N = 31 | W = 8 reads 120 |
| N = 32, align 14, DCO 0.5 MHz high | 1 slip, lock after 203 periods |
| dead oscillator | calfail 195 periods after release |

## Not built

Band search, refine, gain measurement and retrim are not built. Their states have encodings and are passed over, and the manual bit has no effect yet. The feedback-domain watchdog is not built either, so lock stays high while the reference is stopped and lol is raised only once the reference returns. The specification's loss-of-lock row (lol within 64 reference periods of losing the reference) cannot be met until the watchdog exists, and the bench prints no figure for it.

## Gear shifting and the integrator

The gears scale Kp and Ki together, so the integral time constant Kp/Ki stays at about 200 periods in every gear. After a frequency offset the proportional path holds the phase error at one or two steps while the integrator catches up, and the lock rule can be met before it has. In the N = 32 case above, lock came at fine 375 with 362 as the settled code, and the error sat at up to 2 steps for the next 200 periods while the integrator settled. In a modified copy that scaled Ki by the square of the gear (16x, 4x, 1x), which keeps the damping of each gear, the same case locked at fine 367 and stayed within 1 step. The logic follows the plan's equal gears.

## Design failures

### Wide d_cosim port hung ngspice

The first wrapper carried the pins on a 60-bit input and a 48-bit output, as planned. ngspice hung at the start of the transient, and a test module showed that a 33-bit port hangs while 32 bits pass, because ivlng stores each port in one 32-bit word. `adpll_cosim_ivl` splits the vectors at bit 32 in declaration order, which keeps the node lists of the d_cosim instance unchanged.

### N = 31 align setting taken twice

With align 16 (a shortening of 15 cycles), the bench's first N = 31 period ended before the next falling edge, so the following period loaded the same setting and the release moved by 30 cycles instead of 15. The edge then needed 17 slips to reach the window. The logic cannot see when the divider loads p, so the effect is documented above and the bench uses align 23, whose shortening of 8 cycles is taken twice.

### Slips every second period overshot

The first sequencer slipped on every second period, which suits a divider that samples p late in its own period. Against a divider that loads p at its output edge, as in the loop model and the present bench, a slip first shows in the third reading, so a second slip was already on its way when the edge entered the window. A copy with that cadence fails four loop bench checks. The sequencer now passes over the two readings after each slip.

### Reset bench saw every output unknown

The first reset bench read each bit through a conditional expression inside `$isunknown`, which Icarus evaluated as unknown although the outputs were known. The bench now copies each output vector and tests its bits one at a time. A copy of the logic without the reset of `rdata` then reports 16 unknown bits.
