# fantail-adpll

fantail-adpll is an integer-N all-digital PLL for SKY130 at 1.8 V (±5%, −40 to 125 °C). It
multiplies a 120 MHz reference by N = 31 or 32 to give the 3.72 or 3.84 GHz sampling clock of
an ADC. Its LC DCO is tuned coarsely by a switched MIM bank in the tank and finely by a bank
placed at the sources of a degenerated fraction of the cross-coupled pair, where its
capacitance reaches the tank shrunk by gm²/(2ω0C)². A 38-stage vernier TDC compares the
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
    tdc ── q[37:0] ───────────────────────────────────────▶ │                          │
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
and loop benches' figures are those of the CI run of commit f35d142 (`.ci/run` on a clean
clone), whose circuits, logic and model are those of this release. In that run the loop bench
still ran the model's calibration pass itself; this release reads the pass's codes from
`benches/loop_codes.txt`, which holds the codes of that run. The datasheet and the design notes
give every corner.

| figure | tt | ss | ff | limit | run | kind |
|---|---|---|---|---|---|---|
| band overlap at 3.72 and 3.84 GHz (% of R) | 79.2, 80.8 | 82.9, 83.2 | 81.6, 79.1 | ≥ 30 | model bench | schematic |
| transistor loop locked, both N | LOOPLOCK | ≥ 1 | loop bench | schematic |
| model agreement, worst of N (%) | LOOPAGREE | ≤ 20 | loop bench | both |
| average fine step from the bank's admittance (kHz) | 10.1, 10.7 | 12.5, 13.2 | FFSTEP | ≤ 50 | model bench | schematic |
| TDC step (ps) | 9.53 | 12.42 | 7.84 | ≤ 15 | model bench | schematic |
| widest gap between dithered TDC thresholds (steps) | 0.169 | 0.143 | 0.188 | < 0.25 | `benches/tdc_dither_tb.sp` (tt and ss on 32 stages) | schematic |
| bandwidth after trim, worst of N and the tracking window (MHz) | 0.88 to 1.13 | 0.90 to 1.06 | 0.87 to 1.08 | 0.75 to 1.25 | model bench | model |
| peaking after trim (dB) | 0.79 | 0.77 | 0.79 | ≤ 1 | model bench | model |
| worst of 512 cold starts to lock (µs) | 16.70 | 18.93 | 19.18 | ≤ 20 | model bench | model |
| cold starts unlocked, of 512 | 0 | 0 | 0 | | model bench | model |
| dead oscillator ends in calfail, 512 starts | 1 | 1 | 1 | 1 | model bench | model |
| DCO at I1 code 63: amplitude (V), start (ns) | 0.788, 2.34 | 0.822, 2.61 | 0.779, 2.33 | ≥ 0.6, ≤ 10 | model bench | schematic |
| lol after the reference stops (periods) | 51 | | | ≤ 64 | logic bench | model |
| logic bench cases failed | 0 of 15 | | | 0 | logic bench | model |
| outputs unknown after reset | 0 | | | 0 | logic bench, Icarus | RTL |

The TDC has 38 stages, so that its span covers a DCO period at 3.72 GHz and two steps at every
corner (design review C-8), and the model bench judges lock time on 512 cold starts a corner.
The DCO now settles within 0.052 MHz of its final frequency by 25 ns at every corner and I1
code from 8 to 62 (design review C-11), so the law runs measure a settled tank and every one
prints its drift, at most 0.099 MHz in the CI run of f35d142.

The transistor loop runs (`benches/loop.sh`, schematic, the logic in Icarus) start in lock at
the band and I1 code that the model's calibration ends on at the corner and N, and take a phase
step of ten TDC steps after four periods. LOOPTEXT

Sign-off applies each planted fault to a copy of the project and reruns the row that must
catch it.

| fault | row that must fail | state |
|---|---|---|
| `tests/faults/logic_dither_sign.patch`: the TDC decode subtracts the dither | `logic_bench` | planted; the patched copy fails 7 of the 15 cases |
| `tests/faults/i1dac_msb_half.patch`: bit 5 of the I1 DAC drawn as a copy of bit 4 | `lock_time` | planted; in a model bench run of the patched copy at ss four cold starts at N = 32 ended at I1 code 63 in calfail (release before this one) |

The reworked I1 DAC (segmented, 1:8 mirror) is not in this release, and its attempts are
listed under `i1_dac_range` in `signoff/pending`.

Jitter, phase noise, the spur, the linear fine bank, the layout of the fine bank, the logic's
flow and two of the four faults are not built. Each miss and each missing part is listed in
`signoff/pending`, and CI prints that list.

## Set-up

On a fresh machine of the project's kind, two commands from the project's root do all of it:

| command | what it does |
|---|---|
| `make signoff` | builds the model, then runs the sign-off (the main job) |
| `make test` | builds and runs the project's own tests (measurements, model, logic reset) |

`bash .ci/run` does both on a clean clone and prints the pending list. `make tables` writes
the sizing tables into `build/tables/`, `make loop-codes` writes the loop bench's codes from the
model's calibration at every corner, and `make loop-full` runs the full transistor settle, which
takes longer than CI allows.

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
