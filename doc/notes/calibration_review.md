# Calibration review, part 1

The fixes of the calibration review's first part were built, merged and run in CI, and then
reverted (commit be577ab). Those that do not depend on the fine bank are back in this release
(commit e7cfe32), on the bank of identical cells: the 38-stage TDC, the settled DCO, the settled law runs with
their drift check, the DCO at I1 code 63 and the 512-start sweep. The loop bench keeps its
presets (I1 code 28) and runs the calibration pass only when given `--calibrate`. Figures below are from the CI run of commit f35d142 on a clean clone unless another run is
named, and from the schematic or the model as marked.

## What was built

| part | change | figures |
|---|---|---|
| TDC span (C-8) | 38 stages, setpoint at 16 ones, 38-bit decode and co-simulation vectors | span of 37 steps 366.6, 481.7 and 295.6 ps at tt, ss and ff against 288.6, 294.8 and 284.8 ps needed (`benches/tdc_tb.sp`, schematic) |
| cold starts (C-8) | lock_time and dead_calfail on 512 starts a corner, an unlocked start counted as the whole run | 512 of 512 locked at every corner, worst 16.70, 18.93 and 19.18 µs, three retrims in the worst start (model) |
| settled DCO (C-11, C-4) | coarse plates of bits 5 to 8 on 36, 18, 9 and 4.5 kΩ, buffer gate bias near 5 ns, vbn from its own 8-unit diode | within 0.052 MHz of the settled frequency at 25 ns at every corner and I1 code 8 to 62 (`benches/settle.sh`, schematic) |
| law runs (C-3) | 40 ns first state, the repeated state read over 4.5 ns after 20 ns, the second band in its own run, 0.1 MHz drift limit | largest drift 0.024, 0.065 and 0.069 MHz in the model bench at tt, ss and ff, and 0.099 MHz in a loop bench pass at ss and N = 31 (schematic) |
| DCO at I1 code 63 (C-6) | start from a 1 mA kick with the buffer and its load, vbn from iref | 0.788, 0.822 and 0.779 V within 2.34, 2.61 and 2.33 ns at tt, ss and ff (schematic) |
| loop bench (C-1) | the model bench's calibration pass on the output's own band sets the band and I1 code | calibrated to I1 codes 17, 28, 23, 42, 17 and 20 at tt, ss and ff for N = 31 and 32 (model) |

In the same run the model bench gave overlaps of 79.1 to 83.2%, an average fine step of 10.1 to
13.2 kHz at tt and ss, bandwidth 0.87 to 1.13 MHz and peaking of 0.79 dB at most (model).

## Why it was reverted

The loop bench's runs had not finished when signoff's 90 minutes ran out. Each run first made
the model bench's law runs and TDC sweep on its own band, which cost 1952 to 2185 CPU seconds,
and the whole CI came to about 880 CPU minutes, beyond what 8 cores give in 120 minutes. Other
runs outside CI shared the machine, so that run is slower than CI alone would be, but the CPU
figure alone leaves no margin.

One run of the loop bench on the same design outside sign-off, at ss and N = 31 with band 360,
I1 code 28 and lock code 450, missed lock. Its drift before the step was −0.127 step a period
and its loop gain from the transistor edge times 21.9% above the model's (schematic). The first
feedback edge after the release lay 7.5 ps from the next three. Fitted without it, the drift is
0.090, but the gain error becomes −53%, because the corrections after the step are uneven. The
lock code sat two codes above the upper-unit boundary at 448, where the bank steps by 24 to 44
mean steps at ss (design review C-2). The linear bank of the review's second part is therefore
needed before the loop can be shown at the calibrated codes.

## Design failures met

- A law run that jumped 70 coarse codes and came back drifted 0.35 to 0.48 MHz between its
  repeated states, because the plates had not settled 3.5 ns after the return. The second band
  was given a run of its own.
- After a swing of the whole fine bank the repeated state read 0.1 to 0.16 MHz low 3.5 ns into a
  5 ns state at ss and ff, and a 1.5 ns window reads the divider's load pattern at about
  0.1 MHz. The last state was made 20 ns long and read over its last 4.5 ns.
- A first state of 30 ns drifted 0.187 MHz at ss and I1 code 8, although the loop's own start
  settles within 0.052 MHz by 25 ns. The law deck applies its codes from the operating point,
  where the loop's deck steps them from zero. The first state was kept at 40 ns.
- The calibration pass at tt and N = 31, on the DCO before the settling fix, trimmed to fine 531
  where the held run found 679, outside the band-tracking window. With the DCO settled the six
  passes agreed with the fit runs within 90 codes.
- Law runs with the divider at N = 31 found no feedback edge where the divider delay is read. They
  keep N = 32, as the model bench does. The cause was not traced.
- The logic fault's patch stopped applying once the decode took 38 stages, and was made again.
- On the settled DCO the planted DAC fault no longer failed lock_time at ss (design review K-4).

## The restored fixes on the first bank

Before the bank was changed, the restored fixes were run once more on the first bank. The loop
bench at ss and N = 31 from the presets (band 360, I1 code 28) found lock code 450 again, drifted
−0.127 step a period before the step, missed lock, and gave a gain error of 11.4% and model
agreement of 16.2% (`bash benches/loop.sh ss 31` on commit 1839d62, schematic, 1647 CPU s). The
K-2 case therefore belongs to the first bank's boundary at code 448 and not to the presets or
the pass, and the restored fixes land only together with the bank of identical cells (design review E-3).
