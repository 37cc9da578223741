# Integrated jitter

The integrated jitter is an estimate from the loop model. The model runs the cold start, the
calibration and lock exactly as without noise, with seeded noise sources acting from the first
reference period on the DCO frequency, the reference edges, the TDC start and the divider's
output edge. Each source is sized from a schematic run at the corner or, where no run exists,
from a stated assumption. The TDC quantization, the dither and the fine-code quantization are
those the model already has. `jitter_ps` is the mean of eight seeds, and each source's part
comes from the linear transfer of the same loop (section "Parts from the linear loop"), because
a source run alone in time also moves the dither's settled pattern.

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

## Parts from the linear loop

A source run alone in the time-domain model also moves the pattern that the dither settles into,
so the difference between such runs does not give that source's part. Each part is therefore
taken from the linear transfer of the model's own loop, the loop of `linear_impulse` with its
normalised gains α and ρ and the code acting L periods after its reading, and is printed beside
the time-domain total. `adpll_model --noise-parts` gives the parts and, with `--table`, ℒ(f) by
source at the output carrier N·f_ref from 10 kHz to 60 MHz (20 rows a decade).

```
adpll_model --noise-parts --alpha A --rho R --latency L --ref-hz F --ndiv N --tdc-step-ps D
            --fine-step-hz S [--set KEY=VALUE]... [--table FILE]
```

The `--set` keys are the noise keys of `model/typical.params`, each zero when not given. The
figures `linear_dco_white_ps`, `linear_dco_flicker_ps`, `linear_reference_ps`, `linear_tdc_ps`,
`linear_divider_ps`, `linear_tdc_quantization_ps`, `linear_fine_quantization_ps` and
`linear_total_ps` are rms over 10 kHz to 60 MHz, and the total is the integral of the summed
density, which is the root sum of squares of the parts.

### Transfers and sources

With z = exp(j2πf/f_ref), L = w + p (w whole, 0 ≤ p < 1), T = 1/f_ref and f0 = N·f_ref, the
code timing is D(z) = z^−w ((1 − p) + p z^−1) and the filter is C(z) = α + ρ/(1 − z^−1). The output
is the DCO's time error against an ideal clock at f0, sampled at each reference edge as in the
phase record. Each source is a sequence of one value a reference period, injected where
`model/loop.cpp` injects it.

| source | enters as | two-sided density of the injected sequence (s²/Hz) | transfer to the output |
|---|---|---|---|
| DCO white FM, h | frequency offset, new at each reference rise, held a period | h T²/f0² | 1/(z − 1 + DC) |
| DCO flicker FM, k | the same | S_k(f) T²/f0² | 1/(z − 1 + DC) |
| reference floor and flicker | reference edge times | (floor + S_k(f))/(2π f_ref)² | DC/(z − 1 + DC) |
| TDC start, σ | start edge time | σ²/f_ref | DC/(z − 1 + DC) |
| divider edge, σ | feedback rising edge time | σ²/f_ref | DC/(z − 1 + DC) |
| TDC quantization, Δ | reading, uniform over one step and white with the dither | Δ²/(12 f_ref) | DC/(z − 1 + DC) |
| fine quantization, S | code, uniform over one code of S Hz | S² T²/(12 f_ref f0²) | D/(z − 1 + DC) |

S_k(f) is the density of the model's flicker generator in closed form, Σ 2k ln√10 (1 − a²) /
(f_ref (1 − 2a cos 2πfT + a²)) with a = exp(−2π f_p T), summed over the same poles f_p (1 kHz,
then a factor √10 up to f_ref/4). The free-running DCO of the table is the DCO terms through
1/(z − 1). ℒ(f) is (2π f0)² times the two-sided density, and the jitter is the root of twice the
density integrated over the band, the one-sided convention of `integrated_jitter`.

A loop whose impulse response has not fallen to 1e-9 of its peak within 2^17 periods is refused
as unstable, as are densities that are negative or not finite, a band from 0 or above half the
reference rate, and a missing or garbled option. The tests in `model/tests/test_noise.cpp` and
`model/tests/run.sh` hold the transfers to answers found another way.

| test | expected | tolerance |
|---|---|---|
| edge transfer at six offsets | DFT of `linear_impulse` | 1e-6 relative |
| DCO and code transfers | DFT of the loop written out again with its own injection points | 1e-6 relative |
| edge at 10 kHz and 50 MHz, DCO against its free run at the same | 0 dB and below −20 dB, below −40 dB and 0 dB | 0.1 dB, 1 dB |
| white reference phase from 1 Hz to 60 MHz | input variance times Σh² of the impulse response | 0.1% |
| DCO white FM with α = ρ = 0 | √(h T (cot πf1T − cot πf2T)/(2π f0²)) | 0.01% |
| TDC quantization of 10 ps | a TDC start noise of 10 ps/√12 | exact |
| fine quantization at a whole latency | white FM of S²/(12 f_ref) | 1e-6 relative |
| flicker density integrated over the band | nine processes of 2k ln√10 each | 0.5% |
| reference flicker and 2 ps TDC start, parts added in either order | one total, equal to the total's integral | 1e-9 relative |
| nan, infinite or negative inputs, an unstable loop, a band to 70 MHz, from 0 or downwards | refused | |

Changes that double a density, drop the one-sided factor, swap the edge and DCO transfers, turn
the latency's sign or swap the split of the code period each make at least one of these fail.

### Against the time-domain model at ss

Model, `tests/cases/model_ss.params` (the ss-like law, TDC step 12.4242 ps), on commit daca949.
The noise is that of the model bench at ss (h = 24.5 Hz²/Hz, k = 1.077e8 Hz², reference 1e-15
rad²/Hz and 3.06e-10 rad², TDC start and divider edge 0.1 ps), on from period 4000 so that the
calibration runs without it. Every seed locked at 11.47 µs on coarse 416 and I1 code 43, and the
fine code over the records averaged 128.8 to 129.9 (129.4 over all ten).

```
noise="--set dco_fm_white_hz2_per_hz=24.5 --set dco_fm_flicker_hz2=1.077e8 --set ref_pm_floor_rad2_per_hz=1e-15
       --set ref_pm_flicker_rad2=3.06e-10 --set tdc_noise_ps=0.1 --set div_noise_ps=0.1"
for seed in 1 2 3 4 5 6 7 8 9 10; do
  build/bin/adpll_model tests/cases/model_ss.params --no-small-signal --jitter --set run_periods=60000 \
    --set ref_step_ps=0 --set writes_after_lock=none --set noise_start_period=4000 --set noise_seed=$seed $noise
done
build/bin/dco_fit law LAW --i1 43 --coarse 416 --fine 129.4
build/bin/adpll_model --noise-parts --alpha 0.04088 --rho 2.0311e-4 --latency 1.524 --ref-hz 120e6 --ndiv 32 \
  --tdc-step-ps 12.4242 --fine-step-hz 32991 $noise --table phase_noise_ss.txt
```

LAW holds the `dco_` law keys of the parameter set. The loop gains are formed as the model bench
forms its small-signal check: α = loop_kp·G·s/(Δ·N·f_ref²) and ρ = loop_ki·G·s/(Δ·N·f_ref²), with
the local fine gain G = 32.99 kHz at the mean code (the 20-code average over codes 119 to 139 is
32.97 kHz) and the logic's gain schedule s = (1 − 25/16384 · 1.4)² = 0.9956 from its preset
curvature register. These give 0.956 MHz and 0.73 dB in the small-signal check. The fine step
of the quantization is the same G.

| part (10 kHz to 60 MHz) | linear loop (ps rms) | plan's budget (ps rms) |
|---|---|---|
| DCO flicker FM | 1.247 | |
| DCO white FM | 0.431 | |
| DCO, both | 1.319 | 0.35 with vbp filtered |
| reference | 0.102 | 0.1 |
| TDC start | 0.0156 | 0.1 with the edges below |
| divider edge | 0.0156 | |
| TDC quantization | 0.560 | 0.6 |
| fine quantization | 0.075 | 0.09 |
| total, linear | 1.439 | 0.71 |
| total, time domain, seeds 1 to 10 | 1.409 mean, 0.037 standard deviation, 1.351 to 1.470 | |

The linear total is 2% above the time-domain mean. The whole gap fits the TDC quantization. The
time-domain run without random noise reads 0.322 ps, the same for every seed, because its dither
settles into one pattern. Taken in power against the linear parts of the other sources (1.325
ps), the time-domain mean leaves about 0.48 ps for the quantization under noise, against the
linear 0.56 ps of a reading white from period to period.

Each transfer was also held against the time-domain model with its source raised until it
dominates the quantization, over seeds 1 to 8 with the same run settings and no other noise. The
linear figure is the total of the raised source, the TDC quantization and the fine quantization.

| source raised | linear total (ps rms) | time domain, 8 seeds (ps rms) |
|---|---|---|
| none | 0.565 | 0.322 for every seed |
| DCO white FM, h = 612.5 Hz²/Hz | 2.226 | 2.215 ± 0.029 |
| DCO flicker FM, k = 4.308e8 Hz² | 2.556 | 2.544 ± 0.077 |
| reference, 4e-13 rad²/Hz and 1.224e-7 rad² | 2.118 | 2.152 ± 0.056 |
| TDC start, 5 ps | 0.964 | 0.967 ± 0.018 |
| divider edge, 5 ps | 0.964 | 0.971 ± 0.017 |

Every raised source agrees within 1.6% of its time-domain mean, inside one standard deviation of
the seeds. The parts of the table above are therefore the loop's own, and the per-source runs of
the earlier tables (reference alone 0.455 and 0.447 ps, TDC start and divider edge alone 0.31 to
0.35 ps) carry a moved dither pattern rather than those sources.

`doc/notes/phase_noise_plot.sh TABLE OUTPUT.png [TITLE]` draws a table of `--table` with gnuplot.
`phase_noise_ss.png` is drawn from the `--noise-parts` run above. The free-running DCO reads
−98.9 dBc/Hz at 1 MHz, 14 dB above the stretch row's −113 dBc/Hz, and the DCO's flicker FM
leads the locked total from 10 kHz to about 3 MHz, the TDC quantization from there to about
20 MHz and the DCO's white FM above.

![Locked phase noise by source at ss, linear loop model](phase_noise_ss.png)

Each time-domain run takes 0.2 s of CPU and wall time, and a `--noise-parts` run with its table
0.02 s. `make -C model test` takes 9 s once built (62 CPU and 36 wall seconds from clean with
two jobs), of which the noise transfer tests are 0.14 s.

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

### Model build after the jitter merge

The merge that brought the jitter estimate onto the calibrated loop left `spur_dbc` in
`model/measure.cpp` and `test_tones` in `model/tests/test_measure.cpp` without their closing
braces, so neither the model nor its tests compiled. The braces were restored, and the model's
382 earlier tests pass again.
