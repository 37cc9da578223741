# Integrated jitter

The integrated jitter is an estimate from the loop model. The model runs the calibration and lock
exactly as without noise, and from reference period 4000 (33 µs, after lock) seeded noise sources
act on the DCO frequency, the reference edges, the TDC start and the divider's output edge. Each
source is sized from a schematic run at the corner or, where no run exists, from a stated
assumption or bound. The TDC quantization, the dither and the fine-code quantization are those the
model already has.

## Phase record and spectrum

At every reference rising edge the model counts the DCO cycles run up to the ideal edge time
k/f_ref, with the fraction of the cycle in progress. Divided by N f_ref, less k/f_ref, this is the
DCO output's phase error in seconds against an ideal clock at N times the reference, so reference
noise shows in it as it would on a bench. `adpll_model PARAMS --jitter` takes the record from
2000 periods after the later of the last lock rise and the start of the noise to the end of the
run, and prints `jitter_record_us` and `jitter_ps`.

`integrated_jitter` forms a Welch spectrum of segments of 16384 periods (136.5 µs, 7.3 kHz a bin),
overlapping by half, each with its straight line removed and a Hann window applied. The one-sided
density is summed from 10 kHz to 60 MHz, each bin counted over the share of its width inside the
band, and the root of the sum is the rms jitter. A record shorter than three segments, a value that
is not finite, a segment that is not a power of two or a band above half the rate fails.

| test (model/tests) | expected | tolerance |
|---|---|---|
| tone of 1 ps amplitude at 1.0003 MHz | 0.707 ps | 0.01 ps |
| white phase of 0.5 ps rms | 0.5 ps × √(1 − 10 kHz/60 MHz) | 0.02 ps |
| the same from 15 to 45 MHz | half the power | 0.02 ps |
| tone plus white, added in either order | root sum of squares, and equal | 2% |
| offset of 3 ns and a drift of 1 fs a sample on the white record | the white figure | 1% |
| nan, inf, 32767 samples, a segment of 10000, a band to 70 MHz | refused | |

The model tests also check that every noise key at zero gives the same lock point as a run
without them, that the same seed repeats its figure and another seed does not, and that a run of
8000 periods is refused.

## Noise sources

Densities are two-sided, and ℒ(f) is taken as the two-sided phase density. Each source draws from
its own generator, seeded from `noise_seed`, so a source alone draws the same numbers as in the run
with all of them. A process with density k/f is a sum of first-order processes with two poles a
decade from 1 kHz to 30 MHz, each of variance 2k ln√10. Evaluated in closed form at 120 MHz this density is within 0.5 dB
of k/f from 10 kHz to 3 MHz, 1.5 dB low at 10 MHz and 4 dB low at 40 MHz, where the white terms
already dominate.

| key (model/typical.params) | unit | what it drives | ss value | origin |
|---|---|---|---|---|
| `dco_fm_white_hz2_per_hz` | Hz²/Hz | frequency offset, new at each reference rising edge | 29.4 | noise bench |
| `dco_fm_flicker_hz2` | Hz² | frequency offset with density k/f | 1.328e8 | noise bench |
| `ref_pm_floor_rad2_per_hz` | rad²/Hz | reference edge times | 1e-15 | assumed (−150 dBc/Hz) |
| `ref_pm_flicker_rad2` | rad² | reference edge times, density k/f | 3.06e-10 | assumed (−135 dBc/Hz at 10 kHz) |
| `tdc_noise_ps` | ps rms a edge | TDC start, white | 0.1 | bound, not simulated |
| `div_noise_ps` | ps rms a edge | feedback rising edge, white | 0.1 | bound, not simulated |
| `noise_seed` | | first of four seeds | 3 | |
| `noise_start_period` | reference periods | first period with noise | 4000 | |

The DCO terms are ℒ(f) = h/f² + k/f³ put through the noise bench's total at 1 and 10 MHz, which
gives h and k as the white and flicker densities of the frequency. At ss the noise bench of the
DCO noise notes (schematic, coarse 421, I1 code 46, fine 128) gives −97.9 and −123.7 dBc/Hz, so
h = 29.4 Hz²/Hz (white FM of −105.3 dBc/Hz at 1 MHz) and k = 1.328e8 Hz² (−98.8 dBc/Hz at 1 MHz).
The fit puts the corner at k/h = 4.5 MHz, against the noise bench's 6.8 MHz, because the bench
takes its flicker part as a power of the offset through its own 1 and 10 MHz values, which falls
faster than f³. The model bench fits h and k again from its own noise bench at the codes of its
N = 32 trim.

The reference's noise is an assumption about the reference, not a figure of this design. The TDC
start and divider edge terms are a bound and not a `.noise` run. An inverter edge of about 35 ps at
ss slews near 40 mV/ps, and √(kT/C) of a 10 fF node is 0.64 mV, about 0.016 ps. The ref_buf's four
stages, the TDC input and the TDC's stage to its first taps are about six such nodes, which with an
excess factor of two give 0.06 ps. The bound of 0.1 ps covers that, and the divider's retime edge
is given the same.

## Results at ss

Model, `adpll_model model/typical.params --no-small-signal --jitter` with `run_periods=60000`,
`ref_step_ps=0`, `writes_after_lock=none`, `tdc_step_ps=13.73` (the dither bench's step at ss),
`tdc_dither_step_ps=1.716`, `noise_seed=3` and `noise_start_period=4000`. The DCO law is the tt
base of `model/typical.params` and not the ss fit. Each record is 473 µs. A run with one source on
still carries the quantization.

| run | jitter, 10 kHz to 60 MHz (ps rms) | plan's budget (ps rms) |
|---|---|---|
| quantization only (TDC, dither, fine code), no random noise | 0.295 | 0.7 and 0.07 |
| DCO alone | 1.541 | 0.3 |
| reference alone | 0.455 | 0.1 |
| TDC start alone | 0.315 | 0.2 |
| divider edge alone | 0.313 | 0.15 |
| every source | 1.544 | 0.81, against 1.5 |

Taken in power against the quantization-only run, the DCO gives 1.51 ps, the reference 0.35 ps,
and the TDC start and divider edge about 0.1 ps each. The DCO term is five times its budget of
0.3 ps, because the noise bench's ℒ at 1 MHz (−97.9 dBc/Hz) is about 20 dB above the plan's −117,
and the loop of about 1 MHz leaves that noise in the band. On the tt base law this run is 0.04 ps over the row's 1.5 ps.

The model bench at ss (`MODEL_PARALLEL=2 bash benches/model.sh ss` on commit 2e1de7e, schematic
block runs, noise bench and fit, model loop) trimmed N = 32 to coarse 418, fine 155 and I1 code 46
with a TDC step of 12.42 ps. Its noise bench at those codes gave −98.79 and −124.53 dBc/Hz at 1 and
10 MHz, so h = 24.5 Hz²/Hz and k = 1.077e8 Hz². The jitter records are 450 µs after a lock at
11.8 µs. The whole bench took 1494 CPU and 882 wall seconds.

| run (model bench, ss, N = 32) | jitter, 10 kHz to 60 MHz (ps rms) |
|---|---|
| quantization only, no random noise | 0.334 |
| DCO alone | 1.362 |
| reference alone | 0.447 |
| TDC start alone | 0.342 |
| divider edge alone | 0.347 |
| every source (`jitter_ps`) | 1.367 |

This meets the row's 1.5 ps and misses the stretch's 1.2 ps by 0.17 ps. N = 31 was not run with
noise.

## Design failures met

### Calibration failures with noise from the start

With noise on from period 0, the runs with the TDC start noise of 0.1 ps and seed 11, and with the
DCO, reference or divider noise and seed 3, ended with `calfail = 1` (cause 3) and never locked,
while the same runs without noise locked in 10.0 µs. The gain reading of the calibration is
scattered by the TDC quantization already (loop notes, design review C-5), and any added noise
moved these runs across the retrim limit. The figure asked for is after trim, so the noise now
starts at period 4000. The calibration under noise is a separate open point.

### Noise-free periods in the record

The record first began 2000 periods after lock, which at 10 µs fell before the noise started and
put about 800 quiet periods into the first segment. It now begins 2000 periods after the later of
the two.

### Fix needed for margin

The DCO's bias flicker sets the jitter as it sets the phase noise (DCO noise notes, "Bias flicker
through I1 and Itop"). The low-pass on the bias line with its start-up bypass that those notes give
is the fix for both, and its effect on the jitter was not run. A wider loop takes more of the DCO noise out but lets
more of the TDC quantization in, and was not tried.
