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
| `tdc_noise_ps` | ps rms a edge | TDC start, white | 0.134 | edge noise bench |
| `div_noise_ps` | ps rms a edge | feedback rising edge, white | 0.279 | edge noise bench |
| `noise_seed` | | first of four seeds | 1 to 8 | |
| `noise_start_period` | reference periods | first period with noise | 0 | |

The DCO terms are ℒ(f) = h/f² + k/f³ put through the noise bench's total at 1 and 10 MHz, which
gives h and k as the white and flicker densities of the frequency. At ss the noise bench of the
DCO noise notes (schematic, coarse 421, I1 code 46, fine 128) gives −97.9 and −123.7 dBc/Hz, so
h = 29.4 Hz²/Hz (white FM of −105.3 dBc/Hz at 1 MHz) and k = 1.328e8 Hz² (−98.8 dBc/Hz at 1 MHz).
The fit puts the corner at k/h = 4.5 MHz, against the noise bench's 6.8 MHz, because the bench
takes its flicker part as a power of the offset through its own 1 and 10 MHz values, which falls
faster than f³. The model bench fits h and k again from its own noise bench at the codes of its
N = 32 trim.

The reference's noise is an assumption about the reference, not a figure of this design. The TDC
start and divider edge terms come from the edge noise bench (section "Edge noise from .noise").

## Results at ss

The model bench at ss (`bash benches/model.sh ss`, schematic block runs, noise and edge benches
at the calibrated codes of N = 32, model loop) runs eight seeds of 60,000 periods, each a cold
start with every source on from the first period. The first run below was made before the vbp
filter existed and with the edge terms at the 0.1 ps bound, the second with both.

| run (model bench, ss, N = 32) | DCO ℒ at 1 and 10 MHz (dBc/Hz) | edge terms, TDC start and divider (ps) | `jitter_ps`, spread (ps rms) | linear total (ps rms) |
|---|---|---|---|---|
| commit 2bb4c75, no vbp filter | −98.79, −124.53 | 0.1, 0.1 (bound) | 1.372, 0.035 | 1.387 |
| commit 13bd512, vbp filter in lock | −115.41, −136.84 | 0.134, 0.279 | 0.494, 0.019 | 0.616 |

Both meet the row's 1.5 ps, and the second the stretch's 1.2 ps. Every seed locked. The parts
of the second run by the linear loop are DCO white FM 0.119, DCO flicker FM 0.108, reference
0.104, TDC start 0.022, divider edge 0.045, TDC quantization 0.577 and fine quantization
0.082 ps. The time-domain mean lies below the linear total because the dither's pattern is not
white, which the linear loop takes it to be. N = 31 is not run with noise.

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
`phase_noise_ss.png` is drawn from the table that the model bench at ss writes
(`phase_noise_by_source.txt`, `bash benches/model.sh ss` on commit 13bd512 with the vbp filter,
schematic block runs, model loop). The free-running DCO reads −115.4 dBc/Hz at 1 MHz there, and
the TDC quantization leads the locked total from about 300 kHz up. Before the filter the same
plot of the `--noise-parts` run above read −98.9 dBc/Hz, and the DCO's flicker FM led the
locked total from 10 kHz to about 3 MHz.

![Locked phase noise by source at ss, linear loop model](phase_noise_ss.png)

Each time-domain run takes 0.2 s of CPU and wall time, and a `--noise-parts` run with its table
0.02 s. `make -C model test` takes 9 s once built (62 CPU and 36 wall seconds from clean with
two jobs), of which the noise transfer tests are 0.14 s.

## Edge noise from .noise

`benches/edge_noise.sh CORNER` gives the TDC start and feedback edge terms from `.noise`. ngspice
has no periodic noise analysis and its devices are silent in a transient, so each stage is
taken at its trip point and its noise is turned into time by its slew on the real edge. Four
paths are taken, each on the edge that reaches the TDC (refb, s1, fb and t1 rising).

| path | stages (output nodes) | figure |
|---|---|---|
| reference buffer | mid, dith, late, refb | `edge_ref_buf_ps` |
| TDC start, up to the first tap | start_b, s0, m of the first start stage, s1 | `edge_tdc_start_ps` |
| retime, from the falling edge of o1 | c1 to c8, clk, clkb, s1 and s2 of the slave, fb | `edge_retime_ps` |
| TDC stop, up to the first tap | stop_b, t0, m of the first stop stage, t1 | `edge_tdc_stop_ps` |

`tdc_noise_ps` is the reference buffer and the TDC start path in power, and `div_noise_ps` the
retime and the TDC stop path.

### Slews

The transient testbench (`benches/edge_slew_tb.sp`) drives the reference through 50 Ω and
0.5 pF with a 200 ps edge into ref_buf at dither 0, and refb into the whole 38-stage TDC with
20 fF of wire and a bridge gate. Cells 1 and 2 of the divider run with the retime as in the
retime margin bench, and fb carries 30 fF of wire (divider and top level), a bridge gate and
the TDC stop input. The reference starts low, where the TDC's operating point already has its
reset released, so one run of 2.5 ns at a 2 ps step holds the start edge and the first
feedback edge.

Each output's slew is read where it crosses the trip point of the stage it drives. The trip
point is the input level at which that stage's output equals its input, found in the noise
testbench. The transmission gate of the slave has no static trip point, so clkb is timed at half
the supply. The open time T of a stage runs from its output's departure (10% of the supply from
its rail) to the crossing.

### Noise at the trip points

The noise testbench (`benches/edge_noise_tb.sp`) holds the input of one stage, or of one stage
of each of two paths, in a copy of the paths. While `sel` is high the holding source follows
the stage's output, which finds the trip point. With `sel` low it holds the input at that level
as an ideal source, so it adds no noise and keeps the noise of the stages before out. The TDC in
these copies is built from its own gates up to the third taps with the reset released. A copy
with the whole 38-stage TDC gave the same s1 and t1 noise to four digits at tt. The copy of the
slave's transmission gate holds clk high, clkb low and m1 low, so s1 is charged from m2 through
the open gate, which is the state of the gate when s1 crosses. KLU is off, because it breaks
`.noise`.

Each output's noise is the integrated total of ngspice's noise2 plot from 1/(2π²T) to 300 GHz.
White current integrated on a node over a time T has the variance of its density integrated above
1/(2π²T), so the low end stands for the time that the output is open to its own noise. Slower
noise moves only a stage that stays at its trip point, which a switching stage never does. Above
about 300 GHz the output densities fall slowly or not at all, at the thermal noise of a few ohms
to about 15 Ω (the devices' series resistance). That noise is not part of the node's RC bandwidth,
and its total would grow without limit with the band. The slave's s1, a resistive node, reaches
0.99 of its √(kT/C) over 1 MHz to 300 GHz at every corner, so the band holds that node's
bandwidth. For the other stages the density at 300 GHz times 300 GHz is 0.8 to 4.8% of the band's
power, and 23 to 24% for the slave's s1, whose density falls slowly above 10 GHz.

Each stage's rms noise voltage is divided by its own slew, and the stages of a path are added in
power. No stage is credited with attenuating the noise of the stage before it. The next trip
point retimes the edge, so the earlier stage's noise has already become time when the next stage
switches, and each stage adds only its own output noise against its own slew. Node capacitance
is read from a test current at 100 GHz.

### Results

Schematic, `benches/edge_noise.sh CORNER` on commit 1e268b2. The `held` figures integrate the
same outputs from 1 MHz and stand for stages that stay at their trip points. The kT/C row puts
√(kT/C) of each output node over its slew.

| figure (ps rms a edge) | tt | ss | ff |
|---|---|---|---|
| `edge_ref_buf_ps` | 0.0395 | 0.0570 | 0.0313 |
| `edge_tdc_start_ps` | 0.0763 | 0.1214 | 0.0586 |
| `edge_tdc_stop_ps` | 0.0807 | 0.1289 | 0.0639 |
| `edge_retime_ps` | 0.1490 | 0.2471 | 0.1109 |
| `tdc_noise_ps` | 0.0859 | 0.1341 | 0.0664 |
| `div_noise_ps` | 0.1695 | 0.2787 | 0.1280 |
| `held_tdc_noise_ps`, from 1 MHz | 0.2349 | 0.3684 | 0.1664 |
| `held_div_noise_ps`, from 1 MHz | 0.4585 | 0.7442 | 0.3242 |
| `tdc_noise_ps` from kT/C alone | 0.051 | 0.076 | 0.037 |
| `div_noise_ps` from kT/C alone | 0.111 | 0.170 | 0.079 |
| bench CPU and wall time (s) | 89, 89 | 76, 76 | 123, 123 |

The stages at ss, from `edge_stages.txt` in the run folder:

| stage | path | C (fF) | √(kT/C) (mV) | band from (GHz) | T (ps) | noise (mV) | slew (mV/ps) | edge (ps) |
|---|---|---|---|---|---|---|---|---|
| mid | reference buffer | 19.72 | 0.528 | 1.44 | 35.1 | 1.028 | 24.3 | 0.0422 |
| dith | reference buffer | 19.91 | 0.525 | 3.06 | 16.6 | 1.044 | 47.7 | 0.0219 |
| late | reference buffer | 16.66 | 0.574 | 3.28 | 15.4 | 0.935 | 44.8 | 0.0209 |
| refb | reference buffer | 31.13 | 0.420 | 2.22 | 22.9 | 0.703 | 29.8 | 0.0236 |
| start_b | TDC start | 7.87 | 0.836 | 2.01 | 25.2 | 1.376 | 28.0 | 0.0491 |
| s0 | TDC start | 4.41 | 1.116 | 2.19 | 23.1 | 2.090 | 30.9 | 0.0675 |
| m | TDC start | 3.18 | 1.315 | 2.82 | 18.0 | 2.357 | 39.1 | 0.0602 |
| s1 | TDC start | 4.52 | 1.103 | 2.15 | 23.6 | 1.829 | 28.4 | 0.0643 |
| c1 | retime | 3.34 | 1.283 | 2.13 | 23.7 | 2.632 | 34.4 | 0.0764 |
| c2 | retime | 8.33 | 0.812 | 1.27 | 39.9 | 1.162 | 16.9 | 0.0689 |
| c3 | retime | 6.15 | 0.946 | 1.20 | 42.0 | 1.571 | 16.6 | 0.0947 |
| c4 | retime | 4.06 | 1.163 | 2.22 | 22.9 | 2.118 | 33.8 | 0.0627 |
| c5 | retime | 3.31 | 1.288 | 2.62 | 19.4 | 2.349 | 37.7 | 0.0623 |
| c6 | retime | 3.31 | 1.288 | 3.07 | 16.5 | 2.195 | 41.6 | 0.0527 |
| c7 | retime | 3.33 | 1.286 | 2.90 | 17.5 | 2.272 | 39.3 | 0.0578 |
| c8 | retime | 4.46 | 1.110 | 2.48 | 20.4 | 1.823 | 32.8 | 0.0555 |
| clk | retime | 7.09 | 0.880 | 2.15 | 23.6 | 1.436 | 29.0 | 0.0496 |
| clkb | retime | 4.46 | 1.111 | 3.10 | 16.4 | 2.006 | 47.0 | 0.0427 |
| s1 of the slave | retime | 5.35 | 1.013 | 0.94 | 53.6 | 0.966 | 14.1 | 0.0688 |
| s2 of the slave | retime | 9.64 | 0.755 | 0.89 | 57.2 | 1.367 | 12.6 | 0.1087 |
| fb | retime | 38.79 | 0.376 | 0.75 | 67.1 | 0.648 | 10.8 | 0.0602 |
| stop_b | TDC stop | 7.39 | 0.863 | 1.37 | 37.0 | 1.680 | 21.8 | 0.0771 |
| t0 | TDC stop | 7.23 | 0.872 | 1.42 | 35.7 | 1.513 | 18.1 | 0.0838 |
| m | TDC stop | 7.54 | 0.854 | 2.37 | 21.3 | 1.659 | 35.9 | 0.0462 |
| t1 | TDC stop | 8.90 | 0.786 | 2.63 | 19.2 | 1.341 | 34.5 | 0.0388 |

By hand, a node of 10 fF at 125 °C has √(kT/C) of 0.74 mV, which over 40 mV/ps is 0.019 ps. The
bench's nodes agree with that order. The buffer's dith (19.9 fF, 47.7 mV/ps) gives 0.011 ps from
kT/C and 0.022 ps in the band, and the first start tap s1 (4.5 fF, 28.4 mV/ps) 0.039 and
0.064 ps. The in-band power of the switching stages is 1.8 to 4.5 times kT/C over the corners,
because the channel noise 4kTγg_m acting over the open time exceeds kT/C by about 2γg_mT/C. The
slave's s1 is the one node below kT/C (0.85 to 0.91 in its band). Most TDC and retime nodes are 3 to
9 fF, so they are two to three times the hand figure of a 10 fF node a stage.

The reference buffer and the TDC start path stay within the bound of 0.1 ps at tt and ff and are
34% over it at ss. The divider edge is 1.3 to 2.8 times the bound, because the retime puts 13
stages between o1 and fb and the TDC stop input adds four more. The model bench takes these
figures into its jitter runs at each corner.

## Design failures met

### Calibration failures with noise from the start

With noise on from period 0, runs on the tt base law with a 13.73 ps TDC step ended with
`calfail = 1` (cause 3), while the same runs without noise locked in 10.0 µs, and the noise was
moved to period 4000. That law already trims to I1 code 62 without noise, so the failure was
the DAC's headroom and not the noise (design review H-1). On each corner's own fit the
calibration locks under noise, so the noise again starts at period 0 and the model bench runs
noisy cold starts at every corner.

### Noise-free periods in the record

The record first began 2000 periods after lock, which at 10 µs fell before the noise started and
put about 800 quiet periods into the first segment. It now begins 2000 periods after the later of
the two.

### Divider edge noise above its bound

The edge noise bench gives `div_noise_ps` of 0.170, 0.279 and 0.128 ps at tt, ss and ff against
the bound of 0.1 ps (see "Edge noise from .noise"). The retime's clock chain copies the
clock-to-mo path of div_tspc and adds four inverters, so 13 stages with outputs of 3 to 9 fF
lie between o1 and fb, and fb itself slews at 11 to 16 mV/ps. The chain's delay sets the capture
point, so a fix keeps its stages and widens their devices. Widening a stage by k lowers its term
by about √k at k times its power and its load on the stage before. No fix has been made. Through the
loop the divider term gives 0.045 ps at ss, against the 0.1 ps that the plan's jitter budget
holds for every edge together.

### Bias flicker

The DCO's bias flicker set the jitter as it set the phase noise (1.18 of 1.39 ps at ss by the
linear loop). The vbp filter with its bypass (DCO noise notes, "Bias filter") took the jitter at
ss from 1.372 to 0.494 ps.

### Model build after the jitter merge

The merge that brought the jitter estimate onto the calibrated loop left `spur_dbc` in
`model/measure.cpp` and `test_tones` in `model/tests/test_measure.cpp` without their closing
braces, so neither the model nor its tests compiled. The braces were restored, and the model's
382 earlier tests pass again.
