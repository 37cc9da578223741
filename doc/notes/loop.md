# Closing the loop

The loop is verified in two runs at each corner and N, both made by `benches/loop.sh`. The
transistor run starts at the band and I1 code that the model's calibration ends on at the same
corner and N, so the transistor loop runs at the gain that the calibrated part has. The settling run is the C++ model, fitted at the corner, from those codes
through acquisition, the phase step and lock. The transistor run is the whole IP in ngspice from
`top/adpll.sp`, with every analog block on transistors and the controller in d_cosim through
Icarus. It starts in lock and takes a phase step of ten TDC steps on the reference, and the model
is run from the same codes, phase and step for the agreement figure. Under signoff the bench
lists every leaf cell, so `$SIGNOFF_NETLIST` carries each block as signoff gives it, and
`benches/run.sh` takes nothing from `cells/`.

The plan asked for the blocks to be swapped onto transistors one at a time, each with its own
lock transient. That was not done. There is no behavioural version of each block in ngspice,
so every transistor block entered the loop in the same run.

## Calibration

Every run starts with the calibration pass: `benches/model.sh` with `LOOP_NDIV` set takes the
model bench's pass at its corner and stops. The pass makes law runs on the 3.84 GHz band (coarse
305 at tt, 419 at ss, 151 at ff) at I1 codes 8, 28 and 48 with fine codes 128, 0, 64, 192, 255
and 128 again, a second band 70 codes away in a run of its own (235, 349 and 81, within 6, 14
and 11 codes of the 3.72 GHz band), and its TDC sweep of seven stop delays, three runs side by
side. It fits the DCO law and runs one cold start from the band nearest each output in the
model, and prints `final_coarse_N`, `trimmed_i1_N` and `final_fine_N` for both outputs. The loop
bench runs at the codes of its N, with the fitted coarse step for a band move and the sweep's
TDC step and setpoint, and prints them as `model_coarse`, `model_i1` and `model_fine` beside the
codes it ran (`run_coarse`, `run_i1`, `fine_lock`).

Within one sign-off run the pass runs once a corner, in `build/signoff/adpll/spec/pass/CORNER-DIGEST`,
which signoff empties at every run, so no pass outlives its run. The digest covers the header
and netlist less their comment lines (the loop's header adds `.param ndiv`, which no deck of the
pass reads, and the pass runs on a copy without it), `benches/model.sh`, `benches/run.sh`, the
decks, cells, model sources and RTL. The first of the model bench and the two loop runs at a
corner to need it runs it under a lock into a folder of its own, renamed when the pass ends, and
the others wait for it and read its files; `pass_dir` and `pass_run_here` say where and which.
A bench run by hand makes a pass of its own in its own folder. From commit f950b17 to 4915484 the
pass was kept in `build/pass` and read again by later runs of unchanged inputs outside CI, which
the review of that change found could hand a later run a pass made on other model files or
tools (design review Q-10). `cpu_block_runs_s` is the pass's CPU time where it ran, and near
zero where it was read. Until commit f950b17 each loop run made its own pass on its output's
band, at I1 codes 8 and 48 with fine codes 0, 128 and 255 only, so a corner ran three passes
(3 × about 1,850 CPU s on the machine of 2026-12-24), and at N = 31 the band and I1 code could
differ from the model bench's own calibration of the same output: in the second CI run of
6838847 the loop's pass gave band, I1 and fine codes of 241, 17, 146 at tt, 363, 28, 109 at ss
and 69, 20, 143 at ff for N = 31, and the model bench's calibration 241, 17, 126, 363, 25, 153
and 70, 18, 129; for N = 32 the two agreed at tt and ss and gave 152, 22, 169 against
153, 21, 134 at ff. The loop now runs at the model bench's codes. The first bank's own pass cost
1952 to 2185 CPU seconds a run (design review K-1), and until its law runs grew cheaper on the
bank of identical cells (about 140 CPU seconds each, E-1) the bench ran codes from a file.

## Fits

The DCO is fitted at the calibration's coarse and I1 codes, 32 codes either side of its fine
code, by `benches/dco_fit_tb.sp`. The bench holds the DCO, divider, counter, output buffer and
sampling load as the loop has them, at the loop deck's maximum step of 5 ps. Its code, I1 and
divider reset inputs start at zero and switch 31 ps into the run, and div_rst is released at the
time the loop releases it, because the loop's logic bridges do the same (see Fit bench against
the loop). The frequency is taken from 1 to 5 ns after the release.

## Starting in lock

The logic is compiled with PRESET_LOCKED = 1, so at the release of div_rst after a bias wait of
one period the sequencer enters the locked state with lock asserted and gear x1, and passes over
the two readings that follow. The lock code and the reference placement come from a held run:
the loop's own netlist and step, with PRESET_KP = PRESET_KI = 0, from the fitted code to the
first feedback edge after the release.

div_rst falls 254 ps after the third falling edge of the reference at tt (50 Ω source, `ref_buf`
and the logic bridges). The reference before the release is shifted so that the release lands
on the crest of the tank swing, a quarter cycle from either zero crossing, because the first
divider cell's latches are clocked by both. The tank phase at the release is interpolated from
the two fit runs, which hold the divider until the same time, but the fit deck's tank runs 0.11
to 0.31 cycle ahead of the loop deck's at the release (every corner and N in the second CI run of
6838847, where every loop run needed a second held run). So a probe of the loop deck, the held
run stopped 1.3 ns after the reference's falling edge 2, reads the release phase first, and the
held run releases at the shift corrected by it when the probe missed the crest by more than 0.1
cycle (`held_probe_release_phase`). The held run gives the tank frequency with the divider
running, the release phase it actually met, the first feedback edge and the delay of the
buffered reference.

The transistor run then uses:

- the lock code, from the held frequency and the fitted Kdco; band tracking stays on in lock
  and moves the coarse code by one when the code leaves its window (`TRACK_LOW` to `TRACK_HIGH`
  of the sequencer, which the bench reads from the source), so a lock code outside that
  window is run one band over with the fitted coarse step, and `band_moved` says so,
- a pre-release shift corrected by the release phase that the held run measured,
- a reference after the release placed so that the first buffered reference edge leads the
  first feedback edge by the setpoint less the logic's eighths of a step for that edge's dither
  code (read from the held run, whose reference edges up to it are the same), with the feedback
  edge moved by the phase that the new code gains by then,
- the self-test (W = 8) written at the falling edge of period 4, and the step at period 7.

The run lasts to period 16, which leaves four readings before the step and ten after it. The
DCO settles within 0.052 MHz by 25 ns at every corner and I1 code from 8 to 62 (DCO notes,
"Settling after start-up at ss"), so the readings before the step see a settled tank. The bench
prints `run_coarse`, `run_i1` and `fine_lock` beside the model's codes, and its wall and CPU time
(`wall_s`, `cpu_s`, and `cpu_block_runs_s`, `cpu_fits_s`, `cpu_held_s` and `cpu_transistor_s`
for its parts).

## Judgement

The reference buffer delays each rising edge by the dither code that the logic set at the
falling edge before it, and the logic adds the code back to the reading in eighths of a step.
So the loop holds the feedback edge against the reference pin, not against the buffered edge.
The bench fits the buffer's delay at code 0 and its step per code from every edge of the run
(buffered edge less pin edge against the code read from the dither lines), prints them
(`ref_buffer_delay_ps`, `dither_step_ps`, `dither_step_tdc_steps`, `dither_fit_rms_ps`), and
reads the transistor phase as feedback edge less pin edge less the delay at code 0. That is the
frame of the model's edges, whose reference is undithered; the model runs with the measured
dither step. Read at the buffered edge, the phase carries the dither sequence itself: at tt and
N = 32 on commit 7d9102a the dither codes 3, 7, 7 and 6 of the four edges before the step (read
from the dither lines in the run of commit 4a14634, whose reference edges are the same) made a
"drift" of −0.144 step a period, where the feedback edge against the pin moved by 0.3 ps in all
(design review E-4).

`measure agreement` reads the feedback-minus-reference edge times of the transistor run and of
the model. Both are started in lock from the same codes (the model from the held frequency and
the fitted Kdco), and the model's release is moved so that its first feedback edge falls at the
transistor's first phase. For each trace a line is fitted through the readings before the step.
Its slope is the drift (`drift_steps`, in TDC steps a period), and the response is the phase
less that line. The loop gain is fitted by least squares from each period's correction against
the response two periods earlier. `model_error_pct` is the larger of the largest gap between
the two responses, as a share of the step, and the error of the transistor's loop gain against
the model's.

| figure | rule |
|---|---|
| locked | 1 when lock is high at every reference edge from period 3, no period-to-period phase change (less drift, the step excepted) reaches half a DCO period, \|drift_steps\| <= 0.1, the first edge lies within one step of the setpoint, the response moves back against the step by a tenth of it at least, and the settling run locked |
| count_error | \|count - 8 floor(N/2)\| for the self-test window |
| model_error_pct | larger of gap_pct and \|gain_error_pct\| |
| power_mw | supply power over the second half of the run, logic excluded |

The bench also prints the fit, held-run and placement figures, the CPU time of each part
(`cpu_fits_s`, `cpu_held_s`, `cpu_transistor_s`, `cpu_model_and_measures_s`) and the time per
transistor point.

## Fit bench against the loop

In the CI run of the first loop the whole IP's tank at N = 32, coarse 305 and fine 460 ran at
3843.9 MHz while div_rst held the divider and 3835.0 to 3835.8 MHz after the release at 22 ns,
where the fit bench gave 3840.0 MHz with the divider running. Short runs of the fit bench at tt
and a 5 ps step, each differing from it in one thing, located the difference. Frequencies are
from zero crossings of the tank in the windows given (schematic).

| run | 8 to 16 ns | 23 to 31 ns |
|---|---|---|
| fit bench, divider running from the start | 3839.85 | 3839.09 |
| counter on the first cell's output | 3839.85 | 3839.10 |
| `ref_buf` and TDC on fb, reference running | 3839.87 | 3839.11 |
| 0.5 Ω supply resistance | 3839.99 | 3839.24 |
| divider held until 22.087 ns | 3849.60 | 3839.23 |
| held until 22.087 ns, with the counter and supply resistance, codes, I1 and div_rst from zero at 31 ps | 3843.80 | 3835.00 |
| same, I1 code alone from zero | 3847.41 | 3837.92 |
| same, coarse code alone from zero | 3845.99 | 3836.40 |
| whole IP, held run (loop deck, fine code held) | 3843.87 | 3835.04 |

The loads and the supply move the tank by less than 0.15 MHz. The difference is the start. In
the loop the d_cosim bridges hold every logic output at zero through the operating point, so the
coarse code, the I1 code and div_rst all step from zero to their values 31 ps into the run. The
I1 DAC and the coarse bank's plate nodes then settle for tens of nanoseconds, which leaves the
tank 5.8 MHz low with the divider held and 4.2 MHz low with it running, against a bench whose
codes are steady from the operating point. The measurement window adds to this, because the
bench's tank still drifts by about −0.05 MHz a nanosecond at 30 ns. With its inputs started from
zero and div_rst released at the loop's time, the fit bench agrees with the loop within
0.07 MHz, about 0.02 TDC steps a period.

## Results on the bank of identical cells

One run of `benches/loop.sh tt 32` on commit 4a14634 (schematic; the model side from the C++
model fitted in the same run), from the presets (band 305, I1 code 28, start code 128). The
figures of every corner and N are those of the CI run (README).

| figure | tt 32 | kind |
|---|---|---|
| fitted Kdco over codes 96 to 160 (kHz a code), TDC step (ps) | 26.40, 9.53 | schematic |
| held run: tank frequency (MHz), release phase, dither code of the first edge | 3839.995, 0.468, 3 | schematic |
| lock code | 151 | schematic |
| reference buffer's delay at code 0 (ps), dither step (ps, steps), fit rms (ps) | 131.38, 1.613, 0.169, 0.018 | schematic |
| first feedback edge from the setpoint (steps) | 0.154 | schematic |
| drift before the step (steps a period), model's | 0.009, −0.001 | both |
| lock flag held, largest jump (ps) | yes, 3.67 | schematic |
| response at the step, after 10 periods (ps); model after 10 periods | −95.3, −69.8; −68.3 | both |
| largest gap (% of the step), loop-gain error (%), model_error_pct | 1.57, −5.97, 5.97 | both |
| self-test count (W = 8), error | 128, 0 | schematic |
| supply power, logic excluded (mW) | 26.25 | schematic |
| CPU: blocks, fits, held run, transistor run (s) | 106, 130, 279, 1181 | |
| CPU and wall time of the run (s), time a point (ms) | 1704, 1640, 41.6 | |

On commit 7d9102a the same bench, reading the phase at the buffered reference, gave a "drift"
of −0.144 step a period and a loop-gain error of +28.1% at this point (design review E-4).

## Runs at the calibrated codes

In the CI run of commit f62cb10 every loop run started from its own calibration pass and, where
the first held run released more than 0.1 cycle from the tank's crest, from a second held run
(schematic; model for the agreement):

| figure | tt 31 | tt 32 | ss 31 | ss 32 | ff 31 | ff 32 | limit |
|---|---|---|---|---|---|---|---|
| band, I1 code, lock code | 240, 19, 151 | 305, 28, 151 | 362, 28, 166 | 419, 38, 135 | 71, 17, 123 | 155, 17, 113 | |
| model's band, I1 code, fine code | 240, 19, 151 | 305, 28, 152 | 362, 28, 162 | 419, 38, 146 | 71, 17, 114 | 155, 17, 118 | |
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| first held release, second (cycle) | 0.460, 0.250 | 0.468, 0.250 | 0.546, 0.250 | 0.560, 0.250 | 0.362, 0.250 | 0.368, 0.250 | |
| drift before the step (TDC steps a period) | 0.008 | 0.010 | 0.006 | 0.000 | 0.003 | 0.003 | ≤ 0.1 |
| first feedback edge from the setpoint (steps) | 0.122 | 0.132 | 0.069 | 0.081 | 0.144 | 0.152 | ≤ 1 |
| largest gap to the model (% of the step) | 2.9 | 3.3 | 1.8 | 3.0 | 2.5 | 3.7 | |
| loop-gain error against the model (%) | -10.8 | -11.7 | -8.9 | -13.2 | -8.0 | -12.5 | |
| model agreement (%) | 10.8 | 11.7 | 8.9 | 13.2 | 8.0 | 12.5 | ≤ 20 |
| self-test count for W = 8, error | 120, 0 | 128, 0 | 120, 0 | 128, 0 | 120, 0 | 128, 0 | ≤ 1 |
| supply power, logic excluded (mW) | 25.4 | 26.3 | 25.1 | 26.0 | 26.3 | 26.5 | ≤ 90 |
| CPU: pass, fits, held runs, transistor run (s) | 883, 148, 420, 880 | 883, 152, 430, 891 | 843, 157, 386, 890 | 844, 157, 397, 870 | 933, 148, 473, 948 | 945, 149, 476, 960 | |
| CPU and wall time of the run (s) | 2338, 2771 | 2363, 2789 | 2283, 2743 | 2275, 2728 | 2510, 2923 | 2538, 2939 | |

The pass's law runs away from the reference I1 take fine codes 0, 128 and 255 only. The pass
took 843 to 945 CPU s a run beside the other benches and 608 s on a quiet machine
(`benches/loop.sh ss 32` on commit 1cd857a), against the plan's 10 CPU minutes, and each run
took 45.5 to 49.0 minutes of wall time against the plan's line of 46.

### Runs of the CI run of 09de6fb

In the CI run of commit 09de6fb (kept in the history, not in this release) every loop run
started from its own calibration pass (schematic; model for the agreement):

| figure | tt 31 | tt 32 | ss 31 | ss 32 | ff 31 | ff 32 |
|---|---|---|---|---|---|---|
| band, I1 code, lock code | 241, 18, 117 | 307, 24, 103 | 362, 28, 166 | 418, 46, 145 | 71, 17, 123 | 154, 20, 75 |
| first edge from the setpoint (steps) | 0.146 | 0.154 | 0.086 | −20.880 | 0.158 | 0.171 |
| drift before the step (steps a period) | 0.005 | 0.009 | 0.006 | 0.050 | 0.002 | 0.006 |
| model agreement (%) | 11.8 | 11.0 | 18.2 | 3.7 | 9.3 | 13.0 |
| locked | 1 | 1 | 1 | 0 | 1 | 1 |
| CPU of the pass, of the run (s) | 1036, 2572 | 1045, 2588 | 979, 2445 | 981, 2541 | 1099, 2749 | 1089, 2759 |

At ss and N = 32 the held run released div_rst at 0.560 of a tank cycle, next to the falling
crossing, and the transistor run, released on the crest, counted one DCO cycle fewer, so its
first edge came one DCO period early and the loop slipped (design review W-2).

## Results on the first bank

Figures of `benches/loop.sh` on the schematic, one run a corner and N made by the script
directly on the release that changed the coarse plates and vbp so that the tank settles after
start-up (DCO notes, design review T-1 to T-4), before its CI run. The model figures are from the C++ model
fitted in the same run. The model-side figures were taken again from the same simulation output
after the bench stopped at ff N = 31 (see "The model's fine range turned sign at ff" below); the
transistor figures are those of the runs.

| figure | tt 31 | tt 32 | ss 31 | ss 32 | ff 31 | ff 32 | kind |
|---|---|---|---|---|---|---|---|
| fitted Kdco (kHz a code) | 9.95 | 9.07 | 12.01 | 9.98 | 8.83 | 8.37 | schematic |
| TDC step from the two-point fit (ps) | 9.91 | 9.91 | 13.64 | 13.64 | 7.89 | 7.89 | schematic |
| lock code after the held run | 489 | 502 | 546 | 551 | 451 | 500 | schematic |
| first feedback edge from the setpoint (steps) | −0.013 | 0.030 | 0.030 | 0.042 | 0.014 | 0.091 | schematic |
| drift before the step (steps a period) | −0.032 | −0.050 | 0.040 | 0.005 | −0.054 | −0.035 | schematic |
| lock flag held, largest jump (ps) | yes, 10.4 | yes, 9.9 | yes, 12.5 | yes, 11.3 | yes, 8.9 | yes, 9.0 | schematic |
| response at the step, after 10 periods (ps) | −91.5, −66.0 | −91.7, −69.0 | −127.4, −94.1 | −127.9, −102.0 | −72.5, −47.2 | −72.0, −48.1 | schematic |
| model response after 10 periods (ps) | −68.2 | −71.8 | −100.3 | −105.7 | −51.8 | −54.1 | model |
| gap_pct, gain_error_pct | 8.4, −9.4 | 8.0, −8.3 | 7.7, +0.9 | 6.8, −6.7 | 9.2, +1.0 | 10.6, +6.5 | both |
| model_error_pct (limit 20) | 9.4 | 8.3 | 7.7 | 6.8 | 9.2 | 10.6 | both |
| settling run locked, lock after (µs) | 1, 13.5 | 1, 7.8 | 1, 6.8 | 1, 9.8 | 1, 9.9 | 1, 9.7 | model |
| self-test count for W = 8, count_error | 120, 0 | 128, 0 | 120, 0 | 128, 0 | 120, 0 | 128, 0 | schematic |
| power_mw (logic excluded) | 25.12 | 25.32 | 24.12 | 24.33 | 26.03 | 26.19 | schematic |
| CPU of the fits, held run and transistor run (s) | 571, 564, 2504 | 494, 531, 2634 | 551, 543, 2380 | 548, 526, 2470 | not kept | 638, 669, 2718 | |
| locked | 1 | 1 | 1 | 1 | 1 | 1 | both |

The six runs ran side by side with a model bench on the eight cores. The CI run of that release
(`.ci/run` on a clean clone, 78 minutes in all) gave the same figures at every corner and N,
down to the last printed digit of drift, agreement, count and power, and so did the CI run of the
next release (commit f913cf0), whose changes to the calibration logic do not reach a run that
starts in lock.

## Results of the first closed loop

Figures of `benches/loop.sh` on the schematic. The tt runs were made by `signoff sim` for both N
and ss by the script directly. Those runs stopped after the transistor run on two bench faults
(see Failures met), so the figures after the transistor run were taken by the corrected script
from the same simulation output. Only the ss N = 32 run went through in one piece. The settling
and agreement figures marked model are from the C++ model fitted in the same run.

| figure | tt 31 | tt 32 | ss 31 | ss 32 | kind |
|---|---|---|---|---|---|
| fitted Kdco (kHz a code) | 10.26 | 9.29 | 12.42 | 10.00 | schematic |
| fitted lock code, lock code after the held run | 567, 568 | 412, 417 | 524, 539 | 464, 472 | schematic |
| TDC step, setpoint (ps) | 9.41, 175.1 | 9.41, 175.1 | 12.52, 251.2 | 12.52, 251.2 | schematic |
| release phase, held and transistor run (cycles) | 0.255, 0.250 | 0.255, 0.251 | 0.293, 0.254 | 0.300, 0.252 | schematic |
| first feedback edge from the setpoint (steps) | −0.005 | −0.018 | 0.007 | 0.012 | schematic |
| drift before the step (steps a period) | 0.013 | −0.076 | 0.136 | 0.044 | schematic |
| lock flag held, largest jump (ps) | yes, 3.9 | yes, 1.7 | yes, 7.1 | yes, 3.4 | schematic |
| response at the step, after 10 periods (ps) | −94.1, −67.0 | −95.2, −88.5 | −123.0, −71.2 | −125.1, −102.0 | schematic |
| model response after 10 periods (ps) | −62.5 | −65.8 | −87.2 | −94.7 | model |
| gap_pct, gain_error_pct | 4.7, −16.0 | 24.2, −74.7 | 12.8, +39.4 | 5.8, −25.4 | both |
| model_error_pct (limit 20) | 16.0 | 74.7 | 39.4 | 25.4 | both |
| settling run locked, lock after (µs) | 1, 1.75 | 1, 1.75 | 1, 1.75 | 1, 1.75 | model |
| self-test count for W = 8, count_error | 120, 0 | 128, 0 | 120, 0 | 128, 0 | schematic |
| power_mw (logic excluded) | 25.24 | 25.44 | 24.11 | 24.34 | schematic |
| locked | 1 | 0 | 0 | 1 | both |

At tt N = 32 the response moved back by 6.7 ps against a 95 ps step, under the tenth that
counts as a correction, so the run is not locked. At ss N = 31 the drift before the step is
0.136 steps a period. The model agreement is met at tt N = 31 alone. ff did not run (see Failures
met).

The misses have one main cause. The tank frequency, taken period by period in the transistor
runs, is still moving long after the start:

| period | 3 | 5 | 7 | 9 | 11 | 13 | 15 |
|---|---|---|---|---|---|---|---|
| tt 31 (MHz − 3700) | 20.00 | 20.03 | 20.04 | 18.39 | 18.29 | 18.40 | 18.38 |
| tt 32 (MHz − 3800) | 40.15 | 40.50 | 40.79 | 40.46 | 39.69 | 39.85 | 39.98 |
| ss 31 (MHz − 3700) | 19.61 | 18.95 | 18.55 | 16.50 | 16.04 | 16.36 | 16.49 |
| ss 32 (MHz − 3800) | 39.88 | 39.77 | 39.76 | 39.27 | 38.25 | 38.31 | 38.40 |

At tt N = 32 the tank rises by about 0.15 MHz a period before the step and 0.07 MHz a period
after it, and at ss N = 31 it falls by about 0.25 MHz a period. The tank's operating point is still settling after the oscillation starts. The fit bench
shows the same with its codes steady from the operating point (−1.0 MHz from 12 to 35 ns in
the first table), and the zero start of the codes and I1 changes its size and sign, which
differ with the coarse code. A frequency ramp bends the phase quadratically,
which the straight line through the readings before the step cannot remove, so it appears in
the fitted gain. The proportional step also moved the tank by 70 to 80% of what the fitted Kdco
gives (1.31 MHz for 201 codes at tt N = 32, 1.65 MHz for 200 codes at tt N = 31), because the
kick takes the code 200 codes down, to the bottom of the fit's range of 384 to 640 or below it,
where the fine bank's local gain is lower. The model is fitted with a linear bank.

### The previous release in CI

Figures of the loop bench in the CI run of the previous release, with the dithered reference buffer, the
calibrating logic started with PRESET_LOCKED and band tracking in the central quarter. The ff
runs stop in the first fit, where the DCO deck finds no operating point (see Failures met).

| figure | tt 31 | tt 32 | ss 31 | ss 32 | kind |
|---|---|---|---|---|---|
| TDC step from the two-point fit (ps) | 9.91 | 9.91 | 16.44 | 16.44 | schematic |
| lock code after the held run | 568 | 415 | 614 | 562 | schematic |
| first feedback edge from the setpoint (steps) | 0.025 | 0.014 | 0.150 | 0.165 | schematic |
| drift before the step (steps a period) | −0.003 | −0.082 | 0.113 | 0.046 | schematic |
| lock flag held | yes | yes | yes | yes | schematic |
| response at the step, after 10 periods (ps) | −91.7, −65.7 | −92.6, −87.0 | −156.8, −103.6 | −157.1, −137.8 | schematic |
| model response after 10 periods (ps) | −67.3 | −71.1 | −124.5 | −133.1 | model |
| gap_pct, gain_error_pct | 7.6, −9.8 | 18.2, −71.9 | 12.8, +43.5 | 5.7, −30.3 | both |
| model_error_pct (limit 20) | 9.8 | 71.9 | 43.5 | 30.3 | both |
| settling run locked | 1 | 1 | 1 | 0 | model |
| count_error (W = 8) | 0 | 0 | 0 | 0 | schematic |
| power_mw (logic excluded) | 25.26 | 25.47 | 24.75 | 26.36 | schematic |
| CPU of the fits, held run and transistor run (s) | 536, 508, 2225 | 520, 513, 2288 | 508, 469, 2110 | 503, 473, 2207 |  |
| locked | 1 | 0 | 0 | 0 | both |

At tt N = 32 the tank rose from 3840.02 to 3840.77 MHz over the five periods before the step
with the fine code steady, and after the proportional kick of about 200 codes it sat only
0.1 MHz below the target and rose again by about 0.1 MHz a period. The feedback phase therefore
did not come back within ten periods, and row lock_typical is missed. At ss the two-point TDC
fit is wrong, because the buffered reference is now about 60 ps slower and the stop delay of
100 ps reads a count of 0. The step of 16.4 ps against 12.4 ps from the model bench's sweep
moves the setpoint and the model's step, so the ss figures above are not a fair test yet.

## Run time

The whole IP has about 2,500 MOSFETs, of which the TDC holds about 1,200, and ngspice solves
about 11,900 equations. With KLU a time point cost 57 ms in the first CI run, and the time step
stays near its 5 ps limit, so a reference period is about 1,700 points or 100 s.

CPU time of each part, from ngspice's own count, on the design machine with eight cores shared
by several runs:

| part | tt 31 | tt 32 | ss 31 | ss 32 |
|---|---|---|---|---|
| two DCO fit runs, 5,438 points each (s) | 489 | 486 | 391 | 381 |
| held run (s), points | 517, 6,408 | 528, 6,421 | 548, 6,381 | 552, 6,402 |
| transistor run (s), points | 2,941, 29,233 | 3,062, 30,054 | 2,626, 29,230 | 2,700, 30,052 |
| time per transistor point (ms) | 100.6 | 101.9 | 89.8 | 89.9 |

The TDC fits and the model runs add under 40 s. A bench run took 58 to 68 minutes of CPU there,
which is about 40 minutes at the CI run's 57 ms a point. Those figures are of the first bank.

Wall time of each bench in the CI run of this release (commit d470446, a clean clone, eight
cores) against its line of the plan's time table:

| bench | wall time | plan's line |
|---|---|---|
| build and the project's own tests | about 2 minutes | 3 |
| logic bench | 6 s | 3 |
| model bench, three corners side by side | 1024, 979 and 736 s (17.1, 16.3 and 12.3 minutes) | 14 |
| loop bench, six runs side by side | 2296 to 2593 s (38 to 43 minutes) | 46 |
| fine bench, 20 samples | about 3 minutes | 8 |
| planted faults | 692 s (11.5 minutes) | 10 |
| the whole CI run | 57 minutes | 100 |

The model bench at tt and ss and the faults, which rerun the model bench for the TDC fault, are
over their lines by 2 to 3 minutes; the bench has not yet been made shorter.

CPU and wall time of each bench in the CI run of commit 1639590 (a clean clone, eight cores,
every simulator through the pool of eight slots, both configurations side by side) against the
plan's CI budget:

| bench | CPU time | wall time | plan's line (CPU, wall minutes) |
|---|---|---|---|
| model bench at tt, ss and ff, with the noise and edge benches, and at ss the spur | 2727, 3631 and 2361 s (145 minutes) | 3206, 4033 and 1348 s | 100, 35 |
| loop bench, six runs | 3259 to 3653 s a run (345 minutes) | 3774 to 4268 s | 186, 50 |
| spec stage of the adpll configuration | | 4555 s | |
| planted faults (the TDC fault reruns the model bench at every corner) | | about 25 minutes | 30, 10 |

The loop runs cost 2,275 to 2,538 CPU s a run in the quiet CI run of f62cb10, and the cause of
the growth to 3,259 to 3,653 s was not traced. The TDC (59% of a transistor run) is the lever left.

CPU and wall time of each bench in the CI run of commit 13aa30c (a clean clone, the lean TDC
flop, every simulator through the pool of eight slots, both configurations side by side). The
flow bench ran beside it in the same pool for its first 58 minutes, and a second CI run started
during its faults and was stopped, so its wall times are long against its CPU:

| bench | CPU time | wall time | plan's line (CPU, wall minutes) |
|---|---|---|---|
| model bench at tt, ss and ff, with the noise and edge benches, and at ss the spur | 1372, 1885 and 1133 s (73 minutes) | 2950, 3195 and 655 s | 100, 35 |
| loop bench, six runs | 1808 to 2174 s a run (205 minutes): block runs 551 to 801, fits 80 to 123, held runs 335 to 391, transistor runs 808 to 927 | 2550 to 2810 s | 186, 50 |
| spec stage of the adpll configuration | | 3205 s | |
| planted faults (the TDC fault reruns the model bench at every corner) | | 2695 s | 30, 10 |
| the whole CI run | 398.7 minutes | 99.6 minutes | 400, 100 |

The lean TDC flop halved a loop run's CPU time against the run of 1639590. The whole CI run is
within the plan's 400 CPU minutes and its 100 wall minutes. The model bench's wall time (53
minutes at ss against 35), three of the six loop runs' CPU (1917 to 2174 s against 1860) and the
faults' wall time (45 minutes against 10, the TDC fault's rerun of the model bench slowed by the
second CI run) are over their lines. The loop runs' wall time (43 to 47 minutes) is within its 50. The highest load average was 9.36, at the end,
while the second CI run was stopped; over the spec stage it stayed between 8.1 and 8.8, the
flow's own processes and the bench scripts being outside the eight simulator slots.

On the machine of 2026-12-24 and 25 (8 cores of a 2.0 GHz AMD EPYC under KVM) the same benches
take 1.8 to 2.6 times the CPU, and the CI runs of 7832b3f and 6838847 did not finish within 120
minutes (design review Q-9). With the TDC fault on its own bench, one pass a corner, the held
probe and every bench run started at once (`signoff run -j 32`), the CI run of commit c4a8f19
(a clean clone, `env -i`, an empty HOME, CI=true, nothing else on the machine) gave:

| bench | CPU time | wall time | plan's line (CPU, wall minutes) |
|---|---|---|---|
| model bench at tt and ff, each with its corner's pass | 5019 and 5404 s | 4905 and 4958 s | 100 for three, 35 |
| model bench at ss | not read: stopped by its 90-minute time-out in the spur bench, its last step but the noisy starts and jitter | 5400 s | |
| loop bench, six runs | 2631 to 2900 s a run: pass 0.2 to 0.3 (read), fits 369 to 464, probe and held run 632 to 819, transistor runs 1519 to 1689 | 4257 to 4954 s | 186, 50 |
| drawn bank's admittance at tt, ss and ff | 1993, 1970 and 1879 s | 2106, 2170 and 2242 s | 40, 15 |
| planted faults (the TDC fault on `benches/tdc.sh`) | | 256 s | 30, 10 |
| the whole CI run | 668.2 minutes | 96.2 minutes | 400, 100 |

All six loop runs locked (model agreement 0.25 to 10.6%, count error 0 or 1, 24.7 to 26.6 mW),
the model bench at tt and ff met its rows, the faults were 3 of 3 and the drawn bank's
configuration signed off, but the model bench at ss stopped at its time-out, so the adpll
configuration failed. Its files show why: each of the cold-start sweep's 1,024 model runs (about
0.1 s each) took a pool slot of its own through the queue, behind the six transistor runs that
held six slots from minute 47, so the sweep ran from minute 28 to minute 68, where it takes 46 s
on free slots (the model bench at ss outside CI with the script of commit b04803c, beside one loop run).
Since commit d9b7e6a the sweep, the noisy starts and the jitter runs each hold their slots
together for the whole batch, and the spur's four runs go side by side.

The CI run of commit d9b7e6a (the same recipe, on the machine of 2026-12-25 of the same kind)
passed in 60.0 minutes of wall time and 371.2 CPU minutes, at a highest load average of 9.73:

| bench | CPU time | wall time | plan's line (CPU, wall minutes) |
|---|---|---|---|
| model bench at tt, ss and ff, each with its corner's pass | 2207, 3153 and 2344 s (128 minutes) | 2473, 2467 and 2516 s | 100 for three, 35 |
| loop bench, six runs | 1682 to 1922 s a run: pass 0.2 (read), fits 224 at most, held runs 512 at most, transistor runs 1174 at most | 2478 to 3319 s | 186, 50 |
| drawn bank's admittance at tt, ss and ff | 930, 911 and 932 s | 1046 to 1047 s | 40, 15 |
| planted faults | | 183 s | 30, 10 |
| the whole CI run | 371.2 minutes | 60.0 minutes | 400, 100 |

The admittance bench, unchanged since the run of c4a8f19, took 930 CPU s at tt against 1993
there, so this machine ran the benches about 2.1 times as fast, and the shorter CI run is partly
the machine's. Every loop run locked (model agreement 0.25 to 10.6%, count error 0 or 1, 24.7 to
26.6 mW). The model bench's CPU now carries the pass that the plan gives the loop runs (six
times 10 CPU minutes), so the model bench (128 minutes against 100) and its wall time (41 minutes
against 35), the loop runs at ff (1886 and 1922 s against 1860, and 54 and 55 minutes of wall
time against 50; the pass at ff ended 4 minutes after those at tt and ss) and the admittance bench (46 CPU minutes and
17 of wall time against 40 and 15, with the fine bench's line) are over their lines. The whole
run is within its 400 CPU minutes and 100 wall minutes.

The CI run of commit fd5de29, which only moves the pass into the sign-off run's folder (design
review Q-10), passed on the same machine in 61.4 minutes of wall time and 429.1 CPU minutes, at
a highest load average of 9.13, with every figure of the model and loop benches equal to those
above. Its benches took 10 to 26% more CPU than the same benches in the run of d9b7e6a (the
admittance bench 1074 to 1136 CPU s a corner, the model bench 2441, 3966 and 2693 s, the loop
runs 1971 to 2175 s and 51 to 57 minutes of wall time), so the run is over the plan's 400 CPU
minutes, and the spread between two runs on one machine is of that size. A third run, of
commit c88bd96 (documents only after fd5de29, every figure equal), passed in 46.1 minutes and
326.0 CPU minutes, with the loop runs at 1415 to 1552 CPU s and 40 to 42 minutes, within their
lines, and the model bench at 2142, 2752 and 2175 CPU s and about 40 minutes, still over its.

## Failures met

### The model started from its own presets

The first settling run of the fitted model never locked and ended in calfail. The Verilated
controller carries its default presets (coarse 256), while the fit was made at coarse 298, so
the model's DCO ran 58 MHz low and the align slip never found the TDC's range. The loop bench
now writes the fitted codes through the register port under hold before the sequence starts.

### The first transistor run was far too slow

The first transistor run of 26 reference periods took over an hour on one thread. The time per
point was ten times the plan's estimate, because the plan counted devices but not the kit's
internal nodes. KLU and a bias wait of one period (a new preset) brought it to about half an
hour for 17 periods.

### Only the bench's own cell came from sign-off

The first CI run of the loop bench failed with an unknown subcircuit `iref`, because
`$SIGNOFF_NETLIST` held only the cell that the bench named. `benches/run.sh` then took the other
cells from `cells/`, which would have simulated any drawn block other than `dco_fine` as its
schematic. The bench now lists every leaf cell, and `benches/run.sh` takes all of them from
signoff.

### The lock flag was read past the end of the run

The first runs of the bench from lock stopped after the transistor run with "time outside
vector", because the lock flag was read a quarter period after each reference edge and the run
ends 1.5 ns after the last one. It is now read 1 ns after each edge.

### The settling run refused the fitted Kdco at ss

At ss N = 31 the fitted Kdco (12.4 kHz a code) spans more than the parameter file's fine range
of 10.7 MHz over 1023 codes, which the model's curved fine law cannot meet, and the settling run
stopped. The settling run now uses a linear bank at the fitted Kdco, as the run from lock does.

### Operating point at ss

At ss the loop deck's gmin stepping prints "out of range for cosh" from the fine bank's
varactor once and then completes. `benches/run.sh` treated every error line as fatal, so it
now passes over that message alone. A stepping that fails prints its own errors, which still
stop the run.

### No operating point at ff

At ff the operating point of `benches/dco_fit_tb.sp` does not converge, with codes from zero as
in the loop or steady from the start, at coarse 155. Dynamic and true gmin stepping and source
stepping fail on the varactor's cosh. Runs without KLU, with 50 gmin and source steps, with
rshunt = 1e9, with a nodeset in place of the tank's initial condition, without the output buffer
and without the initial condition all failed the same way. The ff presets in
`benches/loop_presets.txt` (since removed, when the bench took its codes from its own calibration) were therefore the DCO bench's coarse codes moved by the load estimate
and have not been run, and the loop bench fails at ff in its first fit.

The varactor only printed the errors. The same deck finds its operating point at ff once the
counter is taken out: its twelve toggle stages are bistable at the operating point, and at
−40 °C the leakage is too small for gmin stepping to settle them. The fit and loop decks now
start the counter's outputs at zero by `.ic`, as after its clear, and the fit deck's operating
point at ff comes from true gmin stepping (design review T-3).

### The tank still settles during the transistor run

The misses of tt N = 32 and ss N = 31 and the agreement at three of the four points come from
the tank's drift after the start (see Results). The held run reads the frequency a few
nanoseconds after the release, and the tank moves by up to 1.2 MHz in the five periods before
the step. The drift is there with steady codes too, so holding the logic's outputs at their
presets through the operating point would change it but not remove it. A fit bench run at tt
(coarse 305, fine 460, codes steady) on a copy of the cells with the coarse plates' bias
resistors cut from 90 to 9 kΩ moved by −0.04 MHz from 23 to 39 ns, against −0.27 MHz with
90 kΩ, so the plates' bias sets the long tail of the settling. A shorter plate time constant is
a change to `dco_coarse`, and a bias wait long enough to outlast the settling would cost about
100 s a period. Neither has been made.

In the next release both causes were found and fixed in the circuits (design review T-1 and
T-2, and "Tank drift after start-up" in the DCO notes): the plates of coarse bits 6 to 8 now
settle in under 7 ns, and vbp comes from its own 8-unit diode rather than from inside the beta
multiplier, which took some 60 ns to recover from the tank's start-up. The loop bench's drift
before the step is now 0.005 to 0.05 steps a period at tt and ss.

### The first transistor runs started in acquisition

The first transistor runs started in acquisition at four times the loop gains, from a lock code
fitted on a bench whose tank ran 4.4 MHz (N = 32) and 1.4 MHz (N = 31) above the loop's. The
edge drifted by 5 to 10 ps a period, the fine code ran from rail to rail, the lock flag never
rose, and the step was judged against the phase trend before it. Such a judgement passes a loop
whose gain is wrong by a factor of two. The run now starts in lock from a held run of its own
netlist and is judged on its drift, its lock flag and its agreement with the model.

### Held run refused for the varactor's message

The first loop runs on the merged benches stopped after the held run at tt, because
`benches/run.sh` passed over the varactor's cosh message only when true gmin stepping had found
the operating point, and the whole IP's operating point comes from dynamic gmin stepping. The
message is now passed over once either gmin stepping completes, and a stepping that fails still
stops the run.

### The model's fine range turned sign at ff

The first run of the corrected bench at ff and N = 31 stopped after the transistor run, in the
model. The bench sets the model's coarse reference to the preset code, 65 at ff for 3.72 GHz,
but took the fine range's slope over coarse codes from `model/typical.params`, a fit at tt about
code 305; 446 codes above 65 that slope turns the range's sign, which the model refuses. The
bench fits the DCO at one coarse code only, and its model runs end within two codes of it (ss
N = 32 ended at 417 from 419), so the model now holds the fine range constant over coarse codes there. The figures were taken again
by the corrected script from the same simulation output.

### The TDC fit read a count of zero at ss

In the previous release's CI run the two-point TDC fit at ss read a count of 0 at 100 ps, since
the dithered reference buffer is about 60 ps slower there, so the fitted step came out 16.4 ps
against 12.4 ps from the model bench's sweep, and the setpoint and the model's step were wrong.
The delays are now chosen per corner (175 and 325 ps at ss), and the bench fails when either
count lies at an end of the thermometer. The ss fit of this release reads 13.6 ps (design
review T-4).

### The DAC rework's tank settled into the measured periods at ss (open)

In the CI run of the I1 DAC rework's merge (commit 9ea4d83, schematic) the loop bench at ss and N = 31 drifted 0.129 TDC step a period before the step (limit 0.1), its gain from the transistor edge times was 22.8% below the model's, and lock was not held; at tt the drift was −0.097. Runs of `benches/dco_law_tb.sp` at ss in the 3.72 GHz band with the fine code held (schematic, scripts not kept) show the rework's DCO at I1 code 36 starting 11.0 MHz above its settled frequency at 9.5 ns and 2.0 MHz above at 24.5 ns, against 5.8 and 1.4 MHz for this release's DCO at code 28; both settle by about 50 ns, after the bench's periods before the step begin. The merge was reverted; a faster bias or a longer settle before the held run is not built (design review S-3).

### The calibration's band missed the loop by 1.5 MHz at tt

The first run of the bench with the calibration pass, at tt and N = 31 before the DCO's
settling was mended, trimmed to I1 code 19, coarse 238 and fine 531 in the model, while the fit
runs put the output at fine 705 and the held run at 679, outside the band-tracking window
(schematic, 5 ps step). The law runs then measured from 9.5 ns on a settling tank, and the fit
runs 1 to 5 ns after the release at 22 ns. With the DCO settled by 25 ns (DCO notes) and the
law runs measured after 40 ns, the six passes of the CI run of f35d142 put the fit runs within
90 codes of the model's code at ff N = 32 and within 24 codes elsewhere. A lock code that still
falls outside the window now runs one band over, as band tracking would.

### The law runs at N = 31 gave no divider delay

Law runs made with the divider at N = 31 for the 3.72 GHz band found no feedback edge in the
window where the divider delay is read, so the pass failed. The law runs keep the divider at
N = 32, as the model bench does, and the delay of N = 32 serves both outputs. The cause was not
traced.

### The phase was read at the buffered reference

On the bank of identical cells the loop bench drifted −0.13 to −0.15 step a period before the
step at tt and ss and missed lock at every point it ran (commit 7d9102a). The fitted lock code
was right: the held run's tank ran at 3839.995 MHz for 3840 MHz, and the feedback edges were
periodic to 0.2 ps. The buffered reference was not. Its delay from the pin moves by the dither
code, 1.61 ps a code at tt, and the four edges before the step carried codes 3, 7, 7 and 6,
which the drift fit read as a slope. The same pattern stands in the CI runs of the first bank,
whose five edges before the step let the loop's correction hide it. The phase is now read at
the pin less the buffer's delay at code 0 (see Judgement).

### The admittance bench ran out of time in CI (after this release)

In the CI run of commit 09de6fb the drawn bank's admittance bench had not finished its 24
extracted runs a corner after its 20-minute time-out, because it ran beside the six loop runs
and the model bench on eight cores; alone it takes 5.5 to 8.7 minutes a corner. With a time-out
of 60 minutes the drawn bank's configuration passed in the CI run of commit 478d83f, its
benches taking 2246 s beside the models configuration (design review W-1).

### A held run released next to a zero crossing (after this release)

At ss and N = 32 at the calibrated codes the held run released div_rst at 0.560 of a tank cycle,
because the fit runs' tank phase misses the loop deck's by up to 0.3 cycle. Released on the
crest, the transistor run counted one DCO cycle fewer, its first edge came 20.9 steps early and
the loop slipped (CI run of 09de6fb, schematic). A second held run at the corrected shift now
follows whenever the first release lies more than 0.1 cycle from the crest. At ss and N = 32
(`benches/loop.sh ss 32` on commit 1cd857a) the second release fell at 0.250, the loop held
lock with a drift of −0.0022 step a period, and the model agreed within 2.1% (design review
W-2). In the CI run of 478d83f every one of the six runs took the second held run, since every
first release lay 0.36 to 0.56 of a cycle from the crest.

### The model's linear bank took the far root

In the CI run of commit 478d83f the loop at ss and N = 31 missed model agreement with a
loop-gain error of +21.2%. After the step both runs moved the fine code from about 160 to
about 105, but the transistor run corrected 4.6 to 4.9 ps a period and the model 3.6 to 3.9.
The bench gives the model a linear bank as a range of 255 Kdco, and awk printed it to six
digits (9.3698 MHz for 255 × 36.7443 kHz). With the reference at the lock code 166 the span of
the linear bank then fell 3.5 Hz short of the range, and the model's root search, which takes
a positive curvature where there is one, ran on to the far root of a strongly curved bank. Its
Kdco below the lock code was about a quarter too low (3716.75 MHz at code 0, where the linear
bank gives 3713.91). The model now takes a range within 1 ppm of the linear span as linear, the
bench passes the range at full precision, and the same inputs correct 4.3 to 5.2 ps a period
(design review W-8). The transistor tank itself moved 2.15 MHz between codes 166 and 103, 34.4
kHz a code against the 36.7 fitted between 130 and 194.

### The calibration pass outgrew CI

With the pass in each of its six runs, the loop bench of the CI run of f35d142 spent 1952 to
2185 CPU seconds a run on law runs and its TDC sweep before its first fit, and with the model
bench, its planted fault and the transistor runs the whole CI came to about 880 CPU minutes,
more than 8 cores give in 120 minutes. The bench then ran codes from a file (first
`benches/loop_codes.txt`, then `benches/loop_presets.txt` at I1 code 28) and kept the pass for
runs outside CI. On the bank of identical cells a law run costs about 140 CPU seconds (E-1), and
the pass runs in every loop run again (see Calibration).

### Every bench had one simulator slot

The first CI run with the simulator pool (commit 110ae91) ran one or two ngspice processes at a
time with 29 waiting, at a load average near 1.4. The pool took its size from `nproc`, which
follows OMP_NUM_THREADS, and signoff sets that to 1 for each bench it starts, so every bench
saw a pool of one slot. The run was stopped after 16 minutes. The pool now counts the online
processors (`getconf _NPROCESSORS_ONLN`), and the next run held eight simulators at once.

### The agreement's model has a linear bank (open)

The transistor loop was 8 to 13% slower than the model at every corner and N in the earlier
release (design review H-12). In the CI run of commit 13aa30c the gap is left at ss alone
(model_error_pct 11.96 and 8.58 at N = 31 and 32, against 0.74 to 3.80 at tt and ff). The bench
gives the model the secant of its two fit runs (64 codes apart about the start code) and a fine
range of 255 times it, so the model's bank is linear, while the step's proportional kick takes
the code about 65 codes down a bank whose local gain follows 1/(1 − κu)². The bench's model and
`measure agreement` were run again on that run's saved files (the simulator runs left out) with
the pass's fitted curvature, Kdco at the lock code and the fine range formed so that the model's
secant between the two fit codes equals the runs'. The gain error became −4.81 and −0.11% at ss,
but +8.48 and +9.51% at tt and +6.73 and +6.77% at ff, where it had been 1.89, −0.16, 0.74 and
−3.80%. The curvature therefore does not carry the offset alone, and the bench keeps the linear
bank. The TDC step and the latency as the transistor run sees them are the fits still to make.
