# Loop model and measurements

The loop model (`build/bin/adpll_model`) is an event-driven simulator built around the Verilated
`adpll_ctrl`. The logic runs exactly as written, and the DCO, divider, TDC and counter around it
are behavioural blocks whose parameters come from a key = value file. The measurement tool
(`build/bin/measure`) holds the figures that the benches take from ngspice output. Both are
C++17, built by `make -C model` into `build/bin/`, and tested by `make -C model test`.

## Loop model

### Events

The reference is a clock at `ref_freq_hz`. From period `ref_step_period` on, both of its edges
move by `ref_step_ps`. `rst_n` is held low for the first `reset_periods` periods and released on
a rising edge. The logic is evaluated on both reference edges, on both feedback edges (for the
feedback-domain watchdog) and at the start. Every register in the logic is clocked on the falling
edge, where the TDC word and the counter value are presented to it.

The DCO phase is integrated exactly between events, since the frequency is constant between code
changes. A change of `coarse`, the fine group outputs or `i1` at the logic's output reaches the
DCO `dco_code_delay_ps` later. The fine code at the DCO is the number of cells that the 19 group
outputs switch in (groups of 1, 2, 4 and 8 cells and fifteen groups of 16), so the model checks
the logic's decode, and the traces, the bench port and `final_fine` report that count. DCO rising edges are taken one at a time, so a 20 us run takes well
under a second.

### DCO

The frequency is

f = Fc(coarse) + a d + b d² + (I/Iref)^k (1 + m (coarse - dco_coarse_ref)) F(fine)

where I is proportional to i1 + `dco_i1_offset`, d = I/Iref - 1 is the change of I1 relative to
the reference code, k is `dco_i1_exponent`, a and b are `dco_i1_shift_hz` and
`dco_i1_shift_curve_hz`, and m is `dco_range_coarse_slope`. No power of I1 is built in. The fine
range and Kdco follow the fitted k, and the frequency at a fixed code follows the fitted
quadratic, which is how the pair's amplitude-dependent capacitance moves the tank when I1 is
trimmed. The degenerated pair commutates fully, so the square law of small-signal gm does not
hold.

The coarse bank removes units of capacitance from the tank, so

Fc(c) = f0 / sqrt(1 - 2 s (c - dco_coarse_ref) / f0)

with f0 = `dco_freq_hz` and s = `dco_coarse_step_hz`, the local step at the reference code.

The fine bank has 8 bits, codes 0 to 255 with mid-code 128. The fine term is
F(fine) = Kdco u / (1 - c u) with u = fine - dco_fine_ref, which is the shape of a capacitance
reflected as 1/Cs when each code removes one unit from Cs. The slope at the reference code is
`dco_kdco_hz`, in Hz a code. The curvature c is solved so that codes 0 to 255 span
`dco_fine_range_hz`, and a positive c (local gain growing with code) is taken where one exists.
A range equal to 255 Kdco gives a linear bank. With the reference code near mid-range, a range
much below 255 Kdco has no solution and is refused, and so is a reference code off the bank. Kdco and the range may both be negative,
which models a fine bank whose control is inverted. A law whose coarse term or fine range would
change sign anywhere in the coarse range is refused.

A measured fine table (`dco_fine_table`) replaces the smooth shape between its first and last
codes. Each entry is a code and its share, the bank's tank capacitance change from the first
listed code as a share of the change over the whole list, so the shares run from 0 to 1. Between
two entries the share is interpolated linearly, and the fine term is F(first) + share ×
(F(last) − F(first)) with F the smooth term above. The table thus gives the shape, and the law
gives the scale at every coarse code and I1. Outside the table the smooth term holds, and the
two meet at the table's ends. The local gain inside the table is the slope of its segment. A
table must have two codes or more, ascending and on the bank, with shares 0 and 1 at its ends
and every entry written as CODE:SHARE; anything else is refused.

`dco_dead = 1` stops the oscillator (no DCO edge at all).

### Divider

| behaviour | parameter |
|---|---|
| held with no output while `div_rst` is high | |
| first output edge on the k-th DCO edge after `div_rst` falls | `div_release_cycles` |
| p and ext read once a period, on this DCO cycle after the output edge (0 to 7) | `div_sample_cycle` |
| feedback edge after the DCO edge | `div_delay_ps` |
| cycle count at time zero when `div_rst` starts low | `div_initial_cycle` |

The modulus is N = 2^k + sum(p_i 2^i) over the k active cells, where k is two more than the index
of the highest set bit of ext (ext = 1000 gives five cells, 0100 gives four). A period read as
N = 32 is exactly 32 DCO cycles long. The feedback pulse falls after N/2 cycles.

### TDC

The word has 32 stages, and stage i reads one when the feedback edge comes later than the
TDC start by more than `tdc_offset_ps` + (i + 0.5) `tdc_step_ps`. The start is the reference
edge delayed by d `tdc_dither_step_ps`, where d is the logic's `dither` output at that edge. The loop therefore settles
with the feedback edge 16 steps (plus the offset) after the reference edge. The word is presented
at the falling edge. The TDC is in reset from about 2 ns after the falling edge until `tdc_rearm_ps`
(1.2 ns, the TDC bench's smallest rearm margin, at ss) before the next rising edge. A feedback edge inside that window is lost, and a capture that finds
no feedback edge since the end of the last reset reads 32 ones (full-scale late). A feedback edge
after the end of reset and before the reference edge reads all zeros.

### Counter

The counter is clocked by the first cell, on every even DCO cycle of a divider period up to N - 2,
which gives floor(N/2) clocks a period. Its enable is resynchronised on that clock by one flop, so
the first clock after `cnt_en` rises is not counted and the first clock after it falls is.
`cnt_clr` clears it while high. It is 12 bits wide and is not clocked during the release count
after `div_rst`.

A self-test window is recorded when `cnt_en` falls. Its length W is the time `cnt_en` was high in
reference periods, and the count is read on the next rising edge. `count_error` is
|count - W floor(N/2)| for the last window that ended in lock.

### Register port

`writes_at_start` and `writes_after_lock` are lists of ADDR:DATA writes (decimal or 0x hex), or
`none`. One write is made a period, presented on the rising edge and taken by the logic on the
next falling edge. The start list begins `write_delay_periods` after `rst_n` rises, because the
logic's reset synchroniser holds the registers for two more falling edges. The lock list begins
`write_delay_periods` after the first rise of `lock`. With the project register map, `7:32 0:0x0a`
runs a 32-period self-test at N = 32, `0:0x00` at start selects N = 31 and `7:32 0:0x08` tests it.

### Bench port

`LoopSettings` carries two more fields for benches written in C++, which the parameter file does
not set. `gap_start` and `gap_periods` leave out both edges of the reference periods in that
range, so the logic sees no clock while the DCO and divider run on. `on_rise` is called at every
reference rising edge with the logic's outputs as they stand before the edge. It may make one
register access, set a frequency offset that is added to the DCO law from that edge on, and,
once `rst_n` has been released, drive it low again. Rises of lol are kept with their times,
as rises of lock are.

### Logic bench

`build/bin/logic_bench PARAMS` (`make -C model logic-bench`) runs the cases of the logic bench
through the bench port and prints one line a case, then `failures` and `lol_periods`. It reads the
parameter file exactly as `adpll_model` does, because it includes that program's source with its
`main` left out. The cases are listed in the logic notes.

## Running the model

```
adpll_model PARAMS [--trace FILE] [--step-out FILE] [--set KEY=VALUE]...
adpll_model --small-signal --alpha A --rho R --latency L [--ref-hz F]
```

`--set` replaces a key of the file and may be repeated. An unknown option, a missing or unknown
key, a repeated key, a garbled number or an invalid setting exits non-zero (2 for the command
line, 1 otherwise). `model/typical.params` holds figures at tt for the model's own tests and is the
base of every bench's parameter set. Its DCO law is an earlier fit at tt with the reference
moved to the preset codes at 3.84 GHz, mapped by hand to the 8-bit bank: Kdco times 2.7 (one cell
against a code of the 10-bit bank) and a range of 255 Kdco times the old range's share of
1023 Kdco, so the bank keeps its curvature over its span. Its divider and TDC timing and its code
delay are placeholders. The model bench writes `model.params` in its run folder, the same file
with its own law, TDC and divider figures. `tests/cases/model_tt.params`, `model_ss.params` and
`model_ff.params` are that bench's files of the 10-bit release mapped to the 8-bit bank in the
same way, until the bench writes them again.

### Parameter file

Every key is required except `dco_fine_table`. A `#` starts a comment.

| key | unit | meaning |
|---|---|---|
| ref_freq_hz | Hz | reference frequency |
| ref_step_ps | ps | reference phase step (0 for none) |
| ref_step_period | | period index at which the step applies |
| reset_periods | | periods with `rst_n` low |
| run_periods | | periods simulated, reset included |
| dco_freq_hz | Hz | frequency at the reference code |
| dco_coarse_ref, dco_fine_ref, dco_i1_ref | | reference code |
| dco_i1_offset | | I1 is proportional to i1 + offset (34 fixed units in `i1dac`) |
| dco_coarse_step_hz | Hz | coarse step |
| dco_kdco_hz | Hz | fine step at the reference code |
| dco_fine_range_hz | Hz | f(fine 255) - f(fine 0) at the reference coarse and I1 |
| dco_i1_exponent | | k, the fine range and Kdco scale as I1^k |
| dco_i1_shift_hz, dco_i1_shift_curve_hz | Hz | a and b, the shift a d + b d² at a fixed code |
| dco_range_coarse_slope | 1/code | m, relative change of the fine range per coarse code |
| dco_fine_table | | measured fine-bank table, `CODE:SHARE ...` in ascending codes, or `none` (see DCO) |
| dco_code_delay_ps | ps | logic output to DCO frequency |
| dco_dead | 0 or 1 | oscillator stopped |
| div_sample_cycle | cycles | see Divider |
| div_release_cycles | cycles | see Divider |
| div_delay_ps | ps | DCO edge to feedback edge |
| div_initial_cycle | cycles | see Divider |
| tdc_step_ps | ps | TDC step |
| tdc_offset_ps | ps | extra delay of the stop path |
| tdc_rearm_ps | ps | end of the TDC reset before the rising edge |
| tdc_dither_step_ps | ps | TDC start delay for each unit of the dither code (a step over 8) |
| lock_periods | periods | window K of the lock decision |
| lock_bound | steps | bound on \|e\| in the lock decision and the settle time |
| write_delay_periods | periods | see Register port |
| writes_at_start, writes_after_lock | | see Register port |
| loop_kp, loop_ki | codes per step | filter gains for the small-signal check (54/8 and 138/4096 in the logic) |
| loop_latency_periods | periods | edge to code change for the small-signal check |

### Outputs

The figures are printed as `name = value`, and a figure that cannot be formed prints `nan`.

| figure | meaning |
|---|---|
| locked | lock decision over the last `lock_periods` periods |
| lock_us | last rise of `lock`, from the release of `rst_n` |
| settle_us | time from the release of `rst_n` until \|e\| stays within `lock_bound` (up to the step) |
| fb_minus_ref_ps | mean feedback-minus-reference time over the lock window |
| lol, calfail | logic outputs at the end |
| final_coarse, final_fine, final_i1, final_freq_mhz | DCO codes and frequency at the end |
| count_windows, count, count_window, count_error | self-test, see Counter |
| step_periods, step_first_ps | length and first sample of the step response |
| step_overshoot_pct | largest excursion past zero as a share of the step |
| step_settle_us | time from the step until \|e\| stays within `lock_bound` |
| step_latency_periods | step edge to the first fine change of at least half the proportional kick |
| bw_step_mhz, peaking_step_db | closed loop from the step response (see Small-signal check) |
| alpha, rho | Kp G/(f0 fref) and Ki G/(f0 fref) with G = Kdco/step |
| bw_mhz, peaking_db | small-signal check at alpha, rho and `loop_latency_periods` |

The trace (`--trace`) has one line a reference period, after a `#` header:
`time_s e fine lock fb_minus_ref_ps`. The time is that of the reference rising edge, e is the
TDC reading minus 16, fine is the code at the DCO, and fb_minus_ref_ps is the nearest feedback
edge minus the reference edge, or `nan` when no feedback edge lies within half a period. The step
file (`--step-out`) has `period time_s phase_error_ps` from the step on, where the phase error is
the feedback-minus-reference time less its mean over the 16 periods before the step. A reference
step of +S starts the response at -S.

## Small-signal check

The check simulates the sampled loop's impulse response from reference phase to feedback phase,
with a PI filter whose integrator includes the current error and whose code acts L periods after
the edge it was computed from. The magnitude of its transform gives the -3 dB bandwidth and the
peaking. These are model figures.

| alpha | rho | L (periods) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|
| 0.044 x 0.76 | 2.2e-4 x 0.76 | 1 | 0.772 | 0.85 |
| 0.044 | 2.2e-4 | 1 | 1.003 | 0.68 |
| 0.044 x 1.24 | 2.2e-4 x 1.24 | 1 | 1.243 | 0.57 |
| 0.044 x 0.76 | 2.2e-4 x 0.76 | 1.524 | 0.787 | 0.86 |
| 0.044 | 2.2e-4 | 1.524 | 1.030 | 0.69 |
| 0.044 x 1.24 | 2.2e-4 x 1.24 | 1.524 | 1.286 | 0.58 |
| 0.0427 x 0.76 | 2.13e-4 x 0.76 | 1.524 | 0.765 | 0.88 |
| 0.0427 | 2.13e-4 | 1.524 | 0.999 | 0.71 |
| 0.0427 x 1.24 | 2.13e-4 x 1.24 | 1.524 | 1.245 | 0.60 |
| 0.0418 x 0.76 | 2.09e-4 x 0.76 | 2.524 | 0.778 | 0.92 |
| 0.0418 | 2.09e-4 | 2.524 | 1.030 | 0.74 |
| 0.0418 x 1.24 | 2.09e-4 x 1.24 | 2.524 | 1.304 | 0.62 |

The plan's figures (1.00 MHz, 0.68 dB, 0.77 to 1.24 MHz) are those of L = 1, a code that acts
from the next reference edge on. The project logic captures the TDC on a falling edge and
updates the fine code on the next falling edge. The model measures 1.524 periods from the step
edge to the new code at the DCO (`step_latency_periods`, with a code delay of 200 ps). At that
latency the nominal gains give 1.03 MHz, and the +24% end of the gain tolerance gives 1.29 MHz,
which is outside the specification's 1.25 MHz. Gains 3% lower (alpha = 0.0427, rho = 2.13e-4,
or G* 3% lower) restore 1.00 MHz and 0.76 to 1.245 MHz with at most 0.88 dB of peaking, which
leaves little margin at the upper end.

The two-stage filter acts one period later, and the model bench now takes 2.524 periods. The
logic's gains were scaled by 0.95 with it (Kp = 54/8, Ki = 138/4096), which keeps 1.03 MHz at the
nominal gain with 0.05 dB more peaking. The spread of the bandwidth at a given gain error is
wider at the longer latency, so the ±24% of the first budget no longer fits 0.75 to 1.25 MHz;
the trimmed gain's measured spread (about ±9%) does.

The event model's own response to a step of ten TDC steps agrees with the linear response to
within 7.4% of the step over 800 periods (tt placeholders, project logic). Its bandwidth from
that step (`bw_step_mhz`) is 0.99 MHz at N = 32. Its peaking (`peaking_step_db`, about 0.1 dB)
is not a small-signal figure, because the integrator stops once |e| is below half a step, which
removes most of the linear response's 8% overshoot.

## DCO law fit

`build/bin/dco_fit` fits the DCO law to transient runs of the DCO in the loop's own bias and
loads (`benches/dco_law_tb.sp`: iref, I1 DAC, DCO, running divider, output buffer and sampling
switch, codes through 100 Ω). Each run holds one I1 code and steps through a list of coarse and
fine codes, 5 ns a state, and the last 1.5 ns of each state is measured by `measure frequency`.
Every run uses the trapezoidal rule at a 5 ps maximum step, the step of the loop deck, because
the rule reads the tank low by (ωh)²/12.

```
dco_fit POINTS --coarse-ref C --i1-ref I [--fine-ref F] [--i1-offset O] [--params-out FILE]
dco_fit law PARAMS --i1 I [--coarse C --fine F [--fine-to T]] [--target HZ]
dco_fit overlap POINTS --coarse C --target HZ
```

POINTS has one line a state, `coarse fine i1 frequency_hz [time_s]`. The fit needs

| runs | codes |
|---|---|
| reference coarse and I1 code | fine 0, 64, 128, 192 and 255 |
| two more I1 codes, same coarse code | fine 0, 128 and 255 (64 and 192 for Kdco) |
| a second coarse code, reference I1 | fine 0, 128 and 255 |

and forms the law in this order:

1. A state repeated at one I1 code gives a linear drift, which is removed from every timed state
   of that code. The bias is still settling tens of nanoseconds after start-up (see Failures met),
   so each law run ends on its first state.
2. Kdco and the curvature come from a least-squares fit of f = f0 + Kdco u/(1 - c u) over the
   fine codes at the reference. The range is f(255) - f(0) measured.
3. k is the least-squares slope of ln R against ln I over the I1 codes. The same slope of Kdco
   (between codes 64 and 192) is printed as `k_kdco` as a check.
4. a and b are the least-squares fit of f(128) - f(128 at the reference I1) against d and d².
5. The coarse step solves the removable-unit law between the reference and the coarse code
   farthest from it, and m is the relative change of R between the two.

The fit takes the bank's top code from the model (255), so its runs and point files use fine
codes 0 to 255 and the reference code 128 must be given with `--fine-ref` (the default of 512 is
refused). Its `k_kdco` check still reads codes 256 and 768, so it is not formed on the 8-bit bank.
The code lists above and in the model bench below are those of the 10-bit word.

`--params-out` writes the twelve `dco_` keys of the law, which are passed to `adpll_model` with
`--set`. The largest gap between the law and any state is printed as `fit_residual_khz`. A
missing point, fewer than three I1 codes, a range that changes sign, a repeat without two
distinct times, a third repeat or a garbled line exits with 1. `dco_fit law` evaluates a fitted
law, with its fine table where the file has one: the frequency and local fine gain at a code,
the average gain from code F to code T (`average_gain_hz`), or the coarse code whose frequency
at the reference fine code is nearest a target, and the fine code nearest the target within it.
`dco_fit overlap` takes the runs of one band and its two neighbours at one I1 code, removes their
drift in the same way, and prints the overlap, the fine range and the coarse step.

## Model bench

`benches/model.sh` is the sign-off bench `model`. It lists every leaf cell, so every block comes
from `$SIGNOFF_NETLIST` (extracted once drawn). At its corner it runs, three ngspice runs at a
time:

| run | deck | result |
|---|---|---|
| law runs at I1 codes 8, 28 and 48 on the 3.84 GHz band, and a band 70 codes lower | `dco_law_tb.sp` | the fitted law, and the feedback delay after the tank edge at code 28 |
| TDC sweep of seven stop delays, 41 ps apart from 20 ps | `tdc_tb.sp` | step and offset (least squares over counts 1 to 31) |
| calibration in the model from the fitted band of each output | | trimmed I1, final codes |
| fine bank over 25 codes of the tracking window at the trimmed I1 of N = 32, in three transients side by side (see Fine table) | `fine_table_tb.sp` through `fine_table.sh` | the fine table, boundary steps and 20-code gains |
| the band holding each output at the trimmed I1 (fine 0 and 255) and its neighbours, with the first state repeated | `dco_law_tb.sp` | overlap, fine range, coarse step |
| fine bank alone at fine 0 and 255, driven with the tank's amplitude and common mode at each output frequency | `fine_admittance_tb.sp` | fine step |
| DCO phase noise at the calibration's final coarse, fine and I1 codes of N = 32, beside the cold-start sweep, which keeps one slot fewer while its two transients run (see the phase noise notes) | `dco_isf_tb.sp` and `dco_noise_tb.sp` through `dco_noise.sh` | dco_pn_1mhz_dbc and the noise bench's figures |

The band guess is the code of the 3.84 GHz band at the corner (305 at tt, 419 at ss, 151 at
ff). The fit moves the reference with the measured frequency, so the guess needs only to lie
within a few bands.

The figures are

| figure | rule |
|---|---|
| overlap_3720_pct, overlap_3840_pct | smaller of f(c, 255) - f(c+1, 0) and f(c-1, 255) - f(c, 0), as a share of f(c, 255) - f(c, 0), where c is the band of the fitted law nearest the output at the trimmed I1 |
| fine_step_khz | f ΔC / (2 C) / 255 at each output, with ΔC the change of the differential capacitance of `dco_fine` from fine 0 to 255 (in-quadrature fundamental of its current) and C = 1/(ω² L) for the 1.52 nH coil |
| tdc_step_ps | TDC sweep |
| bw_mhz, peaking_db | small-signal check at both N and at the two ends of the band-tracking window (`TRACK_LOW` and `TRACK_HIGH` of the sequencer, which the bench reads from the source), with Kdco the fine table's 20-code average gain nearest each end (codes 44 to 64 and 184 to 204) on the law at the trimmed I1 and the output's band, times the logic's gain schedule (1 - κu)² from the written curvature, with u the end code less 128, and `loop_kp`, `loop_ki` and `loop_latency_periods`. Each of the four values is printed. |
| fine_boundary_max_steps | the largest step across a group boundary of the fine table, in local mean steps; `fine_boundary_min_steps` is the smallest, negative for a reversal |
| fine_gain20_min_pct, fine_gain20_max_pct | the smallest and largest 20-code gain of the fine table against the smooth law |
| lock_us | worst `lock_us` of the model over cold starts from coarse codes 0, 64 to 448 and 511, both N, and the law moved by 0, 0.3, 0.55 and 0.8 of a coarse step, which also moves the DCO phase at the divider release, with the divider's release count taken as 16 and 24 in turn. The fitted trim exponent and bank curvature are written to the logic first. Each runs 4,000 periods, and a start that never locks counts as the whole run (33.3 µs). The worst also takes the 16 noisy cold starts (below). |
| dead_calfail | calfail of a cold start with `dco_dead = 1` |
| spur_dbc | at ss only, the reference spur of `benches/spur.sh` at the calibrated coarse, I1 and fine codes of N = 32, with the law's 20-code gain around that fine code (`lock_kdco_khz`) for the fitted line: the worst of the tones at half, one and two times the reference frequency (see the reference spur notes) |
| dco_pn_1mhz_dbc | DCO phase noise at 1 MHz from `benches/dco_noise.sh` (phase noise notes), whose other figures are printed as they come, its CPU and wall time as `noise_bench_cpu_s` and `noise_bench_wall_s` |
| jitter_ps | mean of the integrated jitter of eight seeded runs of 60,000 periods at N = 32, each a cold start from the band nearest the output with every noise source on from the first period; `jitter_spread_ps` is their standard deviation and `jitter_seed_N_ps` each run's figure (see the jitter notes) |
| linear_*_ps | each noise source's part from the linear transfer of the same loop (`adpll_model --noise-parts`) at the lock code of N = 32, with `linear_total_ps` their root sum of squares; the table of phase noise by source goes to `phase_noise_by_source.txt` in the bench's folder |

The trimmed I1 is the `final_i1` of the calibration run at each N. Every cold start that does
not lock is printed with its codes, its calfail and its last I1 code, and their count is
`cold_starts_unlocked`. `i1_margin_codes` is the smallest distance of any cold start's last I1
code from either end of codes 1 to 62, which the plan wants at 8 or more. The CI run of commit 99493fa gave 14, 8 and 18 at tt, ss and
ff. The bench also prints R, Kdco and f(128) at each I1 code, k, the drift
of each law run, the fitted law, the trimmed I1, the TDC offset, the feedback delay, and its own
CPU time with that of every run it waited for (`cpu_s`).

### Fine table

After the calibration the bench reads the fine bank's tank-side capacitance at the trimmed I1 of
N = 32 (`fine_table_i1`) with `benches/fine_table.sh`, the pair forced at 3.84 GHz with the
amplitude and common mode of the law run nearest that I1 code. A code read right after a jump
carries history, so the codes are read in ascending order and the table keeps only codes read
right after the code below them. The others only settle the bank.

| transient | codes read |
|---|---|
| 1 | 43 44 62 63 64 83 84 123 124 |
| 2 | 102 103 104 142 143 144 145 146 |
| 3 | 162 163 164 183 184 202 203 204 |

The grid codes 44 to 204, 20 apart, give eight 20-code windows over the tracking window. The
boundary steps are 63 to 64 and 143 to 144 (a 16-cell group on, the binary groups off), 103 to
104 (7 to 8), 145 to 146 (1 to 2), and 163 to 164 and 203 to 204 (3 to 4). A boundary step is
given in mean steps of the grid window holding it. A 20-code gain is the window's average step
over the grid's mean step, divided by the same ratio of the smooth law at the trimmed I1 and
band, less one. Both are normalised to their own mean because the forced swing's scale is not
the oscillator's (design review M-8). The 16 kept codes from 44 to 204, as shares of the change
from 44 to 204, are written as `dco_fine_table` into `law.params` and `model.params`, and the
bandwidth and the cold starts run on that law. The calibration runs before the table and uses
the smooth law.

Each code settles for 16 cycles at a 2 ps maximum step, about 6.5 CPU seconds a code on the
bank of this release, so the table costs about 165 CPU seconds a corner and about a minute of
wall time in its three transients. Runs of codes 62, 63, 64, 65, 64, 63 at tt and I1 code 24
(schematic) read the same capacitance to ten digits at 16 and 40 cycles, and a code read again
after a step down agreed with its first reading to ten digits. Longer steps do not serve this
bank: at 5 ps the step 62 to 63 read −33.6 aF against −18.8 aF at 2 ps, at 3 ps −5.4 aF, and at
10 ps code 64 read 57.54 fF after 63 and 57.14 fF after 65, so that the model bench's first run
on this bank (commit 3919943) printed 20-code gains of −95 to +99% and a boundary of −396 steps.
The first form of the table ran at 10 ps on an earlier bank, where 10 ps read every code
0.23 fF above 2 ps and its steps within 0.3 aF (the run below), and the step was taken over to
this bank without being measured again (design review E-6). The first code of a transient,
read from the operating point, was off by 3 to 56 aF with the step size, which is why no
transient's first code is kept. The bench prints the table's CPU and wall time
(`fine_table_cpu_s`, `fine_table_wall_s`).

A run of `benches/model.sh tt` on commit 2c1b47a (this release's cells, schematic table and law
runs, model loop) trimmed N = 32 to I1 code 24 and read the table there:

| figure (tt, I1 code 24) | value |
|---|---|
| mean step over codes 44 to 204, forced swing | 19.75 aF |
| 20-code gains against the law, windows from 44 to 184 (%) | 5.31, 3.32, 2.39, 0.76, 0.12, −1.82, −2.85, −4.50 |
| boundary steps at 63, 103, 143, 145, 163, 203 (local mean steps) | 1.214, 1.143, 1.198, 0.984, 1.076, 1.074 |
| table transients, CPU and wall (s) | 164, 58 |

| figure (tt, model on the table) | N = 31 at 51, 204 | N = 32 at 51, 204 |
|---|---|---|
| table's 20-code average gain (kHz a code) | 22.25, 28.30 | 23.20, 29.51 |
| gain schedule of the logic | 1.197, 0.823 | 1.197, 0.823 |
| bandwidth (MHz) | 1.043, 0.912 | 1.053, 0.921 |
| peaking (dB) | 0.68, 0.76 | 0.68, 0.75 |

All 512 cold starts locked (worst 17.36 µs, 3 retrims, N = 31 from coarse 416), every dead
start ended in calfail, and `i1_margin_codes` is 14. The bench took 1193 CPU seconds and 505 s
of wall time beside one other run.

An earlier run of `benches/model.sh tt` on a first sizing of the bank (schematic, fixed Cs of
15.5 µm, the logic with its gain reading recentred, 10 ps a step) trimmed
N = 32 to I1 code 9 and read the table there:

| figure (tt, I1 code 9) | value |
|---|---|
| mean step over codes 44 to 204, forced swing | 20.56 aF |
| 20-code gains against the law, windows from 44 to 184 (%) | 5.77, 1.82, 1.99, 0.91, −0.22, −1.33, −1.65, −4.58 |
| boundary steps at 63, 103, 143, 145, 163, 203 (local mean steps) | 1.288, 1.028, 0.812, 0.976, 1.047, 1.038 |
| table transients, CPU and wall (s) | 962, 352 |

Every 20-code gain is inside ±9%, and no boundary reverses. The gains fall steadily with code
rather than jumping at one boundary, so the forced-swing table curves less over the window than
the law fitted to the oscillator's codes 0 to 255. Part of that trend may be the forced bench's
own, since its drive does not follow the pair as the oscillator's does (M-8); this was not
separated. The two 16-cell carries read 1.29 and 0.81 steps, the largest and the
smallest. The bandwidth and the cold starts of the same run used the table:

| figure (tt, model on the table) | N = 31 at 51, 204 | N = 32 at 51, 204 |
|---|---|---|
| table's 20-code average gain (kHz a code) | 22.13, 29.10 | 22.93, 30.16 |
| gain schedule of the logic | 1.228, 0.798 | 1.228, 0.798 |
| bandwidth (MHz) | 1.064, 0.910 | 1.068, 0.913 |
| peaking (dB) | 0.67, 0.76 | 0.67, 0.76 |

All 512 cold starts locked (worst 20.00 µs, N = 32 from coarse 96), every dead start ended in
calfail, and `i1_margin_codes` stayed at 1, the trim's own landing at the DAC's bottom.

### Results on the 8-bit bank

Figures of `benches/model.sh tt` on the first bank of 255 identical cells, whose fixed Cs is a
15.5 µm MIM, before its sizing to the plan's step. The law, overlap and admittance figures come
from DCO runs on the schematic at a 5 ps step, and the trim, bandwidth, lock and calfail figures
from the model fitted in the same run, with the logic as it stood before its gain reading was
recentred on the curved bank. R and Kdco are taken on coarse code 305, and f(128) is read after
the 40 ns first state.

| figure | tt |
|---|---|
| R at I1 codes 8, 28, 48 (MHz) | 6.99, 9.08, 11.55 |
| Kdco between codes 64 and 192, I1 codes 8, 28, 48 (kHz a code) | 26.30, 35.07, 43.77 |
| f(128) at I1 codes 8, 28, 48 (MHz) | 3828.43, 3842.48, 3852.39 |
| drift of the law runs at I1 codes 8, 28, 48 and of the second band (MHz) | 0.010, 0.011, −0.007, −0.012 |
| k from R (from Kdco), written to the logic in 1/64 | 0.744 (0.760), 48 |
| curvature written to the logic, in 2^-14 a code | 23 |
| largest gap between law and runs (kHz) | 263 |
| trimmed I1 code at N = 31 and 32 | 3, 7 |
| band holding 3.72 and 3.84 GHz after calibration | 246, 312 |
| fine range of that band at the trimmed I1 (MHz) | 7.10, 6.67 |
| overlap at 3.72 and 3.84 GHz (%) | 76.6, 70.4 |
| fine step from the admittance at 3.72 and 3.84 GHz (kHz) | 34.98, 33.57 |
| drift of the overlap runs at 3.72 and 3.84 GHz (MHz) | 0.002, −0.021 |
| local Kdco at fine 51 and 204, N = 31 then 32 (kHz a code) | 20.34, 30.77, 20.75, 31.39 |
| cold starts that lock, of 512, and the worst lock time (µs) | 512, 18.65 |
| i1_margin_codes | 1 |
| dead oscillator ends in calfail | 1 |
| DCO at I1 code 63: amplitude (V), start to 90% (ns) | 0.798, 2.34 |
| CPU and wall time of the bench (s) | 8725, 4193 |

The frequency rises with the fine code at every code run. The trim lands within one code of the DAC's
bottom, because one cell moves the tank by 35 kHz at I1 code 28 against the 27 kHz that the
fixed Cs is to be sized for. The fine step from the admittance is 23 to 26% above R/255 of the
overlap runs, where the 10-bit bank's was 6 to 9% above R/1023. The bandwidth rows printed by
this run came from the local gain alone (0.79 to 1.21 MHz). With the logic's gain schedule at
the window's ends, which the bench now applies, the same law gives 0.950 to 0.978 MHz and 0.72
to 0.73 dB of peaking.

A law run cost about 1,365 CPU seconds and an overlap run about 1,240. The bank adds 1,785
devices (255 cells of seven) to every DCO deck, and the bench took 70 minutes of wall time on a
machine shared with other runs.

### Results on the 10-bit bank

Figures of the model bench at each corner on the 10-bit release (`benches/model.sh CORNER`, run
before its CI run, whose figures were the same). The DCO and TDC runs are those of the previous release's CI run to the last
digit, and only the trim, lock and loop figures moved with the gain referral. The law figures and the TDC step come from DCO and TDC runs on the schematic, and
the trim, bandwidth, lock and calfail figures come from the model fitted at the same corner. R
and Kdco are taken on the 3.84 GHz band, and f(512) is read 9.5 ns after start-up, before the
bias has settled (see Failures met).

| figure | tt | ss | ff |
|---|---|---|---|
| R at I1 codes 8, 28, 48 (MHz) | 7.33, 9.79, 12.64 | 8.58, 10.73, 12.81 | 6.05, 8.98, 12.47 |
| Kdco at I1 codes 8, 28, 48 (kHz a code) | 7.04, 9.38, 12.23 | 8.20, 10.28, 12.33 | 5.61, 8.38, 12.09 |
| f(512) at I1 codes 8, 28, 48 (MHz) | 3831.96, 3841.08, 3848.66 | 3842.30, 3845.33, 3846.79 | 3828.82, 3840.87, 3852.31 |
| k from R (from Kdco), written to the logic in 1/64 | 0.81 (0.82), 52 | 0.60 (0.61), 38 | 1.08 (1.14), 69 |
| largest gap between law and runs (kHz) | 800 | 2008 | 490 |
| TDC step (ps), offset at count 16 (ps) | 9.53, 174.6 | 12.42, 244.9 | 7.84, 135.0 |
| tank edge to feedback edge (ps) | 744 | 960 | 605 |
| curvature written to the logic, in 2^-16 a code | 25 | 15 | 32 |
| trimmed I1 code at N = 31 and 32 | 18, 28 | 22, 48 | 21, 24 |
| band holding 3.72 and 3.84 GHz after calibration | 238, 304 | 356, 416 | 68, 152 |
| overlap at 3.72 and 3.84 GHz (%) | 82.1, 81.6 | 85.4, 85.7 | 80.5, 78.3 |
| fine step from the admittance at 3.72 and 3.84 GHz (kHz) | 9.62, 10.03 | 12.26, 12.59 | 8.48, 8.40 |
| local Kdco at fine 384 and 639, N = 31 then 32 (kHz a code) | 8.16, 9.86, 8.43, 10.18 | 11.37, 12.89, 11.61, 13.16 | 6.57, 8.40, 6.81, 8.71 |
| bandwidth, same order (MHz) | 0.898, 1.084, 0.899, 1.085 | 0.959, 1.088, 0.949, 1.076 | 0.879, 1.125, 0.883, 1.129 |
| peaking, same order (dB) | 0.77, 0.66, 0.77, 0.66 | 0.73, 0.66, 0.74, 0.67 | 0.78, 0.64, 0.78, 0.64 |
| cold starts that lock, of 72 | 72 | 72 | 72 |
| worst lock time (µs) | 14.03 | 15.26 | 19.26 |
| dead oscillator ends in calfail | 1 | 1 | 1 |
| CPU and wall time of the bench (s) | 1326, 692 | 1227, 619 | 1352, 690 |

Every cold start locks at every corner. With the readings referred to mid-code the trim
stops hunting, and at N = 32 every tt start ends at code 28 and the ss starts at 41 to 54. The
worst start, 19.26 µs at ff (N = 32, coarse 128, 0.8 of a step), takes three retrims because its
readings came out 4% and 9% above the law's secant at codes 28 and 23, beyond the 2% rms of
the estimator. That scatter at ff is not traced. Before the referral the worst starts took
20.92 µs at tt and 23.64 µs at ff, and two at ss ended at I1 code 63 in calfail.

The bandwidth is met at every corner, N and both ends of the tracking window, the largest being
1.129 MHz at ff (N = 32, fine 639). Before the tracking window was narrowed to 384 to 639 the
same fitted laws gave up to 1.45 MHz at tt and 1.52 MHz at ff at fine 818.

These figures are from the DCO with its coarse plates and vbp changed to settle after start-up
(DCO notes). Against the previous release's CI run the largest gap between the law and its runs
grew from 334, 623 and 318 kHz to 800, 2008 and 490 kHz at tt, ss and ff. The cause was not
traced; one candidate is the law runs' linear drift correction, which the settled DCO no longer
needs. No row uses that figure.

In the previous release's CI run the fine step from the admittance was 6 to 9% above R/1023 of
the overlap runs at tt and ss and within 1% of it at ff; that comparison was not made again. The tank capacitance in that conversion is taken from the coil's 1.52 nH
alone.

## Measurements

`measure` reads ngspice `wrdata` files: a pair of columns (time, value) for each vector, with an
optional header of names as written under `set wr_vecnames`. A vector is picked by its index
from 0 or by its header name (`v(out)`). A missing or empty file, a line with another column
count, a token that is not a finite number, time columns that disagree within a line, time going
backwards, or fewer than two points is an error.

```
measure crossings --file F --vector V --level X [--edge rising|falling] [--hysteresis H]
                  [--from T] [--to T] [--out FILE]
measure frequency --file F --vector V --level X [--edge ...] [--hysteresis H] [--from T] [--to T]
measure phase     --file F --ref V --fb V --level X [--edge ...] [--hysteresis H]
                  [--from T] [--to T] [--out FILE]
measure lock      --trace FILE --periods K --bound B --dco-period-ps P
measure count     --count C --window W --ndiv N
measure power     --file F --voltage V --current V --from T --to T [--load-current]
measure word      --file F --bits V0,V1,... --at T --low X --high Y
measure agreement --model FILE --circuit FILE --model-step-time T --circuit-step-time T
                  --step-ps S --tdc-step-ps D --before K --after K
measure worst     --largest|--smallest [--name NAME] VALUE...
```

| command | figures | rule |
|---|---|---|
| crossings | crossings, first_crossing_s, last_crossing_s | linear interpolation between samples; with hysteresis H a new crossing needs the signal to pass level - H (rising) or level + H (falling) first; no crossing is an error |
| frequency | cycles, period_ps, freq_mhz | (last - first crossing) / (crossings - 1) |
| phase | periods, phase_error_last_ps, phase_error_mean_ps, phase_error_worst_ps | for each reference edge, the nearest feedback edge minus it, positive for a late feedback edge; a reference edge with no feedback edge within half a period is skipped; `--out` writes `time_s error_ps` lines |
| lock | locked | over the last K lines of a model trace: lock held, \|e\| <= B, every fb_minus_ref present and no jump of half a DCO period or more between periods |
| count | count_error | \|C - W floor(N/2)\| |
| power | power_mw | mean of -v i over the window, the ngspice convention for a supply source's current; `--load-current` takes +v i |
| worst | NAME (default worst), worst_index | first largest or smallest value |
| word | word | bits read at one instant, lsb first; a bit between the levels is an error |
| agreement | drift_steps, model_drift_steps, step_first_ps, step_last_ps, model_step_last_ps, largest_jump_ps, gap_pct, model_gain, circuit_gain, gain_error_pct, model_error_pct, correction_ok | two phase traces (`time_s error_ps`) around a reference step of S; a least-squares line through the K readings before the step gives the drift, and the response is the phase less that line; the loop gain is the least-squares ratio of each period's correction to the response two periods earlier; gain_error is circuit over model less one; model_error is the larger of the largest gap (as a share of S) and \|gain_error\|; the readings used must be one period apart and the first after the step within S/2 of -S |

The window (`--from`, `--to`, in seconds) keeps crossings inside it. A usage error exits with 2
and a measurement error with 1.

## Tests

`make -C model test` builds a second copy of the model around `model/tests/adpll_ctrl_stub.sv`,
a plain PI controller with the project's ports, self-test registers and the group decode, so
that the model's own tests do not depend on the calibration sequencer. Its gains (Kp = 8,
Ki = 163/4096) and `tests/cases/model_stub.params` (25 kHz a code, 6.668 MHz over the 8-bit bank)
keep the loop of the 10-bit stub (Kp = 20 at 10 kHz a code), so its bandwidth check is unchanged. The last lines run the model
around the project logic at N = 32 and N = 31 with `model/typical.params`.

| group | what is checked |
|---|---|
| reader | the four vectors and header names of an ngspice file (`tests/cases/tone.wrdata`, made by `tests/cases/tone.sp`); garbled, short-line, nan, empty and missing files fail |
| crossings | a 1 MHz tone rises through zero at 1, 2 and 3 us and falls at 0.5 us; 0.5 is crossed at 1/12 us; a ramp crosses exactly; hysteresis drops chatter |
| period | 1 us and 1 MHz from the tone |
| phase | feedback 50 ps late reads +50 ps and 30 ps early reads -30 ps; the ngspice tone delayed by 100 ns reads +100 ns and -100 ns with the inputs swapped |
| lock | lock flag, \|e\| bound, slips of 0.6 and 0.4 DCO period, missing edge, short trace |
| count and power | 479 counts over 32 periods at N = 31 is one off; 1.8 V into 180 ohm is 18 mW; ramps on unlike grids integrate exactly |
| worst | largest and smallest in both orders |
| agreement | a loop at 1.2 and 0.8 times the model's gain reads +20% and -20%, and -16.7% and +25% with the inputs swapped; a constant offset is no error; a late bump of 30 ps is a 30% gap; a cycle slip is the largest jump; a model that does not correct, a step of the wrong size, a lost edge and short traces fail |
| parts | DCO law on the 8-bit bank (reference, Kdco and local gain, range, coarse law and step, range over coarse codes, range and Kdco as I1^0.8 and not I1², shift at a fixed code, invalid laws and a reference off the bank), fine table (a code between two entries, the segment's gain, the smooth law outside, codes out of order, repeated or off the bank, shares not from 0 to 1, garbled entries), cells of the fine group outputs, phase integration across a retune, modulus decode, TDC thermometer and offset, counter resynchronisation and wrap, parameter file errors and optional keys |
| fit | on fine codes 0, 64, 128, 192 and 255, a law with k = 0.8, 2.0 and 0.4 is fitted back exactly from its own runs, and no Kdco exponent is formed (the fit's check reads codes 256 and 768); the farthest coarse code is taken in either order; a drift of -40 kHz/ns is found and removed; missing points, two I1 codes, a range that changes sign, repeats without distinct times, a third repeat and garbled point files fail |
| small-signal | 1.00 MHz and 0.68 dB at L = 1; larger latency and gain widen the loop |
| model | lock at 16 steps, offset moves the lock point, self-test within one count, step sign and latency, an edge in the reset window reads 32 ones, a dead DCO and an inverted fine gain do not lock, a model with a fine table locks and one with a garbled or unordered table is refused, `dco_fit law` gives a table's average gain between two codes and refuses a garbled table, and around the project logic a TDC start delay left out or doubled moves the lock point by 3.5/8 step |

## Not modelled

The model's noise sources and its jitter run are described in the jitter notes. It applies a reference phase step and
no frequency step. The DCO law has one
fine-bank shape at every I1 code and coarse code, scaled as described above, and the divider
release count is not fitted. The first-cell clock is not counted during the release count,
and the divider's first period after release ignores p and ext.

## Failures met

**Phase step during calibration.** With the fitted DCO law at tt the calibration took 16 µs,
and the model tests put the reference phase step at period 1200 (10 µs), in the middle of the
trim, so the step response and the lock point read 7 ps and 4 ps off. The step is now at period
3000 of 4000 in `model/typical.params`.

**Logic bench object deleted.** The logic bench's object file was first built into the folder of
the Verilated library, whose rule empties that folder when the RTL changes, so the first link
after an RTL edit failed. The object now lives with the other objects.

**Codes of zero before the first clock.** The first runs started the DCO at fine code 0, because
the initial evaluation with `rst_n` already low gave no falling edge on it and the asynchronous
reset never acted. The model now drives `rst_n` high and then low before time zero.

**Register writes lost in reset.** A write made on the first falling edge after `rst_n` rose was
dropped, because the logic's reset synchroniser still held the registers, so N = 31 was never
selected and the DCO ran at 3.72 GHz against N = 32. Writes at start now wait
`write_delay_periods` after the release.

**Concave fine bank.** With the reference code at 512, both signs of curvature met the fine range,
and the smaller root was the concave one, whose local gain falls with code. The positive root is
now taken first.

**Start-up and bias drift in the DCO runs.** The first law runs measured each state over its
last 3.5 ns, after 2 ns of settling and 3 ns of start-up. At tt the reference state read
3840.75 MHz where the 16 ns run of `dco_fit_tb.sp` read 3840.40 MHz, and a 45 ns run at one code
showed the tank still falling by 40 to 60 kHz/ns at 44 ns. The rate depends on I1 (-88, -46 and
+9 kHz/ns at codes 8, 28 and 48 at tt, 10 to 35 ns after start-up). A copy of the law deck with
an ideal 50 uA reference and an ideal I1 source (not kept) fell by 1.75 MHz from 5 to 44 ns at
code 28, as the real bias did (1.71 MHz), so the drift comes from the DCO or its loads and not
from iref or the I1 DAC. It was not traced further.
The law runs now begin measuring after 6 ns, end on their first state again, and the fit
removes a linear drift from each run. A transistor run that starts from the operating point
drifts in the same way, by about 0.4 MHz a reference period at code 28.

**Slow settling at low I1.** At I1 code 4 the states that followed a change adding fine units
kept moving by 0.8 MHz over 5 ns. The law uses codes 8, 28 and 48, and each state settles for
3.5 ns before it is measured.

**Cost of the TDC sweep.** A sweep of 40 delays 11 ps apart used over 21 minutes of CPU at tt
and was stopped. Seven delays 41 ps apart give 9.90 ps at tt, against 9.72 ps from the 91-point
sweep in the TDC notes.

**Overlap runs without a drift reference.** The first overlap runs took their four states in a
plain order, and the coarse step read 1.34 and 1.48 MHz at tt, low by the drift between states
15 ns apart. The states are now ordered so that the two states of each overlap are adjacent, the
first state is repeated, and `dco_fit overlap` removes the drift.

**A deck parameter named after a subcircuit.** ngspice refused `dco_law_tb.sp` with a parameter
called `divider`, the name of the divider subcircuit. It is now `trace_divider`.


**Varactor overflow at ff.** The first model bench at ff stopped on its first law run, because
the varactor's log(cosh()) overflowed inside dynamic gmin stepping and `benches/run.sh` treats
every ngspice error as fatal. True gmin stepping then found the operating point. `run.sh` now
passes over that one error when true gmin stepping has completed, and fails on it otherwise.

**Law runs on a settling bias (open in this release).** On the I1 DAC rework with the ac-coupled divider (branch div), the fit failed at ss because no curvature gave the measured range with the fitted Kdco. A run of `benches/dco_law_tb.sp` at ss and code 32 holding fine code 512 for 66 ns (schematic) showed the tank falling from 3855.6 MHz at 9.5 ns to 3845.4 MHz by 40 ns, a settling with a time constant near 10 ns, against which the straight drift line of step 1 was wrong by up to 1 MHz. On branch div the first state lasts 41 ns, and where the settled bank's range falls short of 1023 Kdco the fit keeps Kdco with a straight bank and prints the shortfall. This release's law runs still measure from 9.5 ns (design review S-2).

### Calibration under the model's noise

With the noise sources of the jitter estimate switched on from period 0, a calibration on the
tt base law with a 13.73 ps TDC step ended in calfail (cause 3) where the noiseless run locked
in 10.0 µs (model). That case already trims to I1 code 62 without noise, and its gain reading
sits 0.7% above the 0.95 acceptance with a scatter of 2.2 to 2.6% (design review C-5), so the
noise only decides on which side of the limit a reading falls (design review H-1). On each
corner's own fit the calibration locks under noise, so the model bench now runs 16 cold starts
a corner with every source on from the first period (every 64th coarse code at both N, each
with a seed of its own, the release count and target position stepped through their four
values), counts them in `noisy_starts_unlocked` and takes them into `lock_us` and
`i1_margin_codes`. The jitter runs start their noise at period 0 as well.
