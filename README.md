# fantail-adpll

fantail-adpll is an integer-N all-digital PLL for SKY130 at 1.8 V (±5%, −40 to 125 °C). It
multiplies a 120 MHz reference by N = 31 or 32 to give the 3.72 or 3.84 GHz sampling clock of
an ADC. Its LC DCO is tuned coarsely by a switched MIM bank in the tank and finely by a bank
placed at the sources of a degenerated fraction of the cross-coupled pair, where its
capacitance reaches the tank shrunk by gm²/(2ω0C)². A 32-stage vernier TDC compares the
reference with the retimed divider edge, and a proportional-integral filter in SystemVerilog
closes the loop at the reference rate. A gated ripple counter on the first divider cell
proves lock and frequency on silicon.

```
 ref ─▶ ref_buf ─┬──────────────────────────▶ tdc start
                 │                                          ┌──────────────────────────┐
                 └─────────────────────────────────────────▶│ adpll_ctrl (rtl/)        │
      ┌─ tdc stop ◀─ retime ◀─ div_tspc ×4 ◀─┐              │ tdc decode, PI filter,   │
      │               ▲                      │              │ align, lock, registers   │
      ▼               │ first-cell output    │              │                          │
    tdc ── q[31:0] ───────────────────────────────────────▶ │                          │
                      │                      │              └┬──────┬─────┬─────┬──────┘
                div_cml (2/3, CML) ◀─────────┤        coarse │ fine │ i1  │ p,  │ cnt_en
                      │                      │               ▼      ▼     ▼ ext ▼
                      └─▶ counter ── count ──┼──▶     dco_coarse dco_fine i1dac divider counter
                                             │
  iref ─▶ DCO top source, CML tails, i1dac   │
                                             │
        tank: coil (pi model), dco_core, dco_coarse, dco_fine
                                             │
                                             └─▶ buf_cml ─▶ outp/outn ─▶ sampling switch
```

## Results

Figures of this release. Schematic figures come from ngspice on the hand-written cells with
estimated wire loads, and model figures come from the C++ loop model fitted at the corner to
block runs made in the same bench. Nothing is drawn yet, so no figure is extracted. The model
and loop benches' figures are those of the CI run of this release (`.ci/run` on a clean clone
of commit 9cc6f71), which gave the same figures as the CI run of f913cf0. The
datasheet and the design notes give every corner.

| figure | tt | ss | ff | limit | run | kind |
|---|---|---|---|---|---|---|
| band overlap at 3.72 and 3.84 GHz (% of R) | 82.1, 81.6 | 85.4, 85.7 | 80.5, 78.3 | ≥ 30 | model bench | schematic |
| transistor loop locked, both N | 1, 1 | 1, 1 | 1, 1 | 1 | loop bench | schematic |
| model agreement, worst of N (%) | 9.4 | 7.7 | 10.6 | ≤ 20 | loop bench | both |
| average fine step from the bank's admittance (kHz) | 10.0 | 12.6 | 8.5 | ≤ 50 | model bench | schematic |
| TDC step (ps) | 9.53 | 12.42 | 7.84 | ≤ 15 | model bench | schematic |
| widest gap between dithered TDC thresholds (steps) | 0.169 | 0.143 | 0.189 | < 0.25 | `benches/tdc_dither_tb.sp` | schematic |
| bandwidth after trim, worst of N and the tracking window (MHz) | 0.90 to 1.08 | 0.95 to 1.09 | 0.88 to 1.13 | 0.75 to 1.25 | model bench | model |
| peaking after trim (dB) | 0.77 | 0.74 | 0.78 | ≤ 1 | model bench | model |
| worst cold start to lock (µs) | 14.03 | 15.26 | 19.26 | ≤ 20 | model bench | model |
| dead oscillator ends in calfail | 1 | 1 | 1 | 1 | model bench | model |
| I1 margin of the worst cold start, from codes 1 and 62 (codes) | 14 | 8 | 18 | ≥ 8 (plan) | model bench, CI run of 99493fa | model |
| lol after the reference stops (periods) | 51 | | | ≤ 64 | logic bench | model |
| logic bench cases failed | 0 of 15 | | | 0 | logic bench | model |
| outputs unknown after reset | 0 | | | 0 | logic bench, Icarus | RTL |

The transistor loop runs (`benches/loop.sh`, schematic, the logic in Icarus) start in lock
and take a phase step of ten TDC steps. In the CI run of this release the loop locked at tt,
ss and ff for both N, with a drift before the step of 0.005 to 0.054 TDC steps a period, model
agreement of 6.8 to 10.6% (limit 20%), count_error 0 and a supply power of 24.1 to 26.2 mW
(logic excluded), the same figures as the release before, whose changes to the calibration do
not reach a run that starts in lock. An earlier release missed lock at tt and N = 32 because
the tank climbed 0.1 to 0.17 MHz a period for about 100 ns after start-up; the coarse plates'
bias and the vbp branch of the reference were the causes (design review T-1 to T-4). The loop
notes and the datasheet give every figure.

Sign-off applies each planted fault to a copy of the project and reruns the row that must
catch it.

| fault | row that must fail | state |
|---|---|---|
| `tests/faults/logic_dither_sign.patch`: the TDC decode subtracts the dither | `logic_bench` | planted; the patched copy fails 7 of the 15 cases |
| `tests/faults/i1dac_msb_half.patch`: bit 5 of the I1 DAC drawn as a copy of bit 4 | `lock_time` | planted; in a model bench run of the patched copy at ss four cold starts at N = 32 ended at I1 code 63 in calfail |

The reworked I1 DAC (segmented, 1:8 mirror, 120-unit top source, merged in 94aa17c) is not in
this release. In the CI run of its merge (commit 9ea4d83) the model bench locked every cold start
at every corner (model), but the loop bench at ss and N = 31 drifted 0.129 TDC step a period
before the step and missed lock and model agreement (schematic, design review S-3), so the
merge was reverted. A later branch, not kept in the repository, added to it the ac-coupled
first divider cell (S-1), law runs measured after the bias settles (S-2) and a later turn of the
align creep (A-2); its loop bench has not been run.

The fixes of the calibration review's first part (a 38-stage TDC, a DCO that settles by the
loop's first reading, law runs on a settled tank, lock time on 512 cold starts, and a loop bench
that starts at the codes the calibration trims to) were built and run, and then reverted: the
loop bench at the calibrated codes missed lock at ss and N = 31 beside a fine-bank boundary, and
CI did not finish the loop runs within their time-out (design review K-1, K-2). The notes on the
calibration review give their figures and the commit that holds them.

The fine bank is a thermometer array of 255 identical MIM cells in 19 groups, driven by the
logic's decode of the 8-bit code (g0..g18). `benches/fine_table.sh` reads its tank-side
capacitance code by code and `benches/fine_window.sh` (`make fine-window`, outside CI) its group
boundaries and 20-code gains over the band-tracking window. The fine-bank notes give the figures.
The DCO benches, the model bench and `top/dco.sp` still wire the 10-bit bank of the release
before and must move to the new ports. The model bench prints `i1_margin_codes`, the worst cold start's distance in I1 codes from either end of
codes 1 to 62.

Jitter, phase noise, the spur, the layout of the fine bank, the logic's flow and two of the
four faults are not built. Each miss and each missing part is listed in `signoff/pending`, and
CI prints that list.

## Set-up

On a fresh machine of the project's kind, two commands from the project's root do all of it:

| command | what it does |
|---|---|
| `make signoff` | builds the model, then runs the sign-off (the main job) |
| `make test` | builds and runs the project's own tests (measurements, model, logic reset) |

`bash .ci/run` does both on a clean clone and prints the pending list. `make tables` writes
the sizing tables into `build/tables/`, `make loop-full` runs the full transistor settle,
which takes longer than CI allows, and `make fine-window` measures the fine bank over the
band-tracking window at tt, ss and ff.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
Only its last line `SIGNOFF PASS` means that the IP is signed off. `SIGNOFF OPEN` means that
every failure is on the list in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | the twelve leaf cells, one hand-written SPICE subcircuit a file |
| `top/` | the levels above the cells: DCO with its coil model, divider, whole IP |
| `rtl/` | the controller in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts of the sign-off benches |
| `model/` | the C++17 measurements and the event-driven loop model, with their tests |
| `tables/` | the gm/ID and delay table decks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
