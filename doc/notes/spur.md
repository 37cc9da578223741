# Reference spur

The reference spur is measured on the transistor DCO with its bias (iref, i1dac), the buffer
into its sampling load and the running divider on the tank, at one corner's calibrated codes.
Every cause that repeats at the reference rate is applied at each reference edge in the same
transient, and the spur is read from the phase of the tank's zero crossings. The testbench is
`benches/dco_spur_tb.sp`, run by `benches/spur.sh CORNER [COARSE I1 FINE KDCO_HZ]`. The model
bench runs it at ss on its own calibrated codes of N = 32 and prints `spur_dbc`, which is the
figure of the spur row (at most −45 dBc at ss).

## Stimulus

The first state is held for 40 ns, as in the law runs, and is followed by 8 reference periods
(120 MHz, 66.7 ns). Every run carries the same piecewise-linear breakpoints at the same instants,
so the step control is alike in all of them and only the levels differ.

| cause | as applied |
|---|---|
| code update | the fine word toggles by one LSB at every reference edge (code + 1 on even edges, code on odd ones), which is the proportional path's limit cycle in lock; each of g0 to g18 is driven through 100 Ω with 40 ps edges, like the loop deck's logic outputs, into the bank's own group inverters |
| supply | the source droops by 20 mV in a 1 ns triangle from each reference edge and feeds every block through 0.5 Ω; no switch sits inside a cell |
| divider | N = 32 (cell 5 last), running in every run; `SPUR_NDIV=31` selects the swallow program |

The bench draws about 14.8 mA, so the supply node sits 7.4 mV below the source, and the droop
at the node is 20.1 mV (ss, coarse 421, I1 code 46, fine 128, schematic).

Four runs isolate the causes, at most two side by side (`SPUR_PARALLEL`).

| run | code update | supply droop |
|---|---|---|
| divider | no | no |
| code | yes | no |
| supply | no | yes |
| all | yes | yes |

## Measurement

`measure spur` takes the rising zero crossings of the differential tank voltage over whole
reference periods from the end of the settle. The phase deviation of each edge is its distance
from the straight line fitted through all edges, as a fraction of the fitted period times 2π, a
late edge reading negative. Tones at f_ref/2, f_ref and 2 f_ref are then fitted by least squares
together with a constant, a slope and a curvature, because a tone not in cosine phase has a part
along the line and the settle leaves a slow bend. A phase modulation of amplitude φ gives a
sideband of 20 log10(φ/2) dBc. The command fails on fewer than two whole periods, fewer than
eight tank edges a period, or a record that is not finite or does not rise.

The divider part is the divider run's tone. The code and supply parts are their run's tone less
the divider run's, as phasors. `spur_dbc` is the worse of f_ref and 2 f_ref of the amplitude sum
of the three parts, which is the sum in the worst phase. The all run's own tone is printed as a
check on that sum (`spur_run_*_dbc`).

A one-LSB toggle has no component at f_ref through an ideal gain, since it is a square wave at
f_ref/2. Its f_ref/2 tone is compared with the fitted gain, a square of ±K/2 at f_ref/2 that
integrates to a triangle of phase of peak π K/(2 f_ref) and first harmonic 8/π² of that peak
(`spur_code_half_fitted_dbc`). What the code part leaves at f_ref is the bank's switching
transient.

## Results

The standalone run is on the schematic at ss, N = 32, coarse 421, I1 code 46, fine 128, 5 ps
maximum step, with K = 38 kHz for the fitted line (`benches/spur.sh ss 421 46 128`).

| part | f_ref/2 (dBc) | f_ref (dBc) | 2 f_ref (dBc) |
|---|---|---|---|
| divider | −88.1 | −83.1 | −80.2 |
| code update | −74.7 | −111.9 | −114.9 |
| code update from the fitted gain | −73.9 | none | none |
| supply | −99.2 | −78.6 | −87.8 |
| amplitude sum of the parts | −72.6 | −74.4 | −77.1 |
| all causes in one run | −74.5 | −83.8 | −84.5 |

The model bench at ss (`MODEL_PARALLEL=2 bash benches/model.sh ss`, schematic) ran the spur
bench at its calibrated codes of N = 32 (coarse 418, I1 code 46, fine 155, K = 37.4 kHz from the
law's 20-code gain around code 155).

| part | f_ref/2 (dBc) | f_ref (dBc) | 2 f_ref (dBc) |
|---|---|---|---|
| divider | −112.1 | −83.0 | −79.7 |
| code update | −73.8 | −107.4 | −116.9 |
| code update from the fitted gain | −74.0 | none | none |
| supply | −109.1 | −78.6 | −87.9 |
| amplitude sum of the parts | −73.6 | −74.3 | −76.8 |
| all causes in one run | −73.9 | −86.1 | −83.7 |

There `spur_dbc` is −74.3 dBc, the spur runs cost 647 CPU s and 333 s of wall time, and the
model bench as a whole 1636 CPU s and 919 s, which is above its 14-minute line by the spur's
share. On the standalone codes `spur_dbc` is −74.4 dBc against the row's −45 dBc and the plan's
−52 dBc a part. The code part's f_ref/2 tone lies within 0.8 dB of the fitted gain's figure in
both runs. The all run reads below the amplitude sum
because the divider and supply parts are not in phase. Each run cost about 162 CPU s and the
bench 649 CPU s and 355 s of wall time on the shared machine, within the 8 minutes of the noise
and spur benches.

The divider part includes whatever the step control does at the breakpoints of every reference
edge, since those are present in the divider run too and cancel only from the other parts, so it
is not the divider's load pattern alone.

N = 31 was not run. Its swallow pattern also repeats once a reference period, so the bench
applies unchanged with `SPUR_NDIV=31` and the codes of the 3.72 GHz band.

## Design failures

- The first reading gave −inf for the divider part and the all run. The phasor parts were squared
  in awk as `-x ^ 2`, which awk reads as −(x²). The parts are now parenthesised before squaring.
  The standalone table's divider and all-run figures are that run's own fitted tones summed
  again with the corrected expression, and the model bench's run used the corrected bench.
- In the tests a sine phase modulation over whole periods read 9% high on its peak after the line
  was taken out, because the line fit absorbs part of a tone in sine phase. The tone fit carries
  its own constant, slope and curvature, and the test of the deviation alone uses a cosine.
