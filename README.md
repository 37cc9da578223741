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

Figures of this release. "Schematic" figures come from ngspice on the hand-written cells with
estimated wire loads; "model" figures come from the C++ loop model fitted at the corner. Nothing
is drawn yet, so no figure is extracted. The datasheet lists the block figures at every corner.

| figure | value | limit | run | kind |
|---|---|---|---|---|
| lock at tt, N = 31 and 32 | 1 at N = 31 and 32 | locked | loop bench, both runs | model and schematic |
| settling run: lock flag held, phase step settled | lock at 1.75 µs, step settled in 0.22 and 0.27 µs | locked | loop bench, settling run at tt | model, fitted at tt |
| transistor run: correction after a 10-step reference phase step | right sign at N = 31 and 32 | right sign | loop bench, transistor run at tt | schematic |
| self-test count, W = 8 | 120 and 128 (exact) | W·⌊N/2⌋ ± 1 | loop bench, transistor run at tt | schematic |
| supply power, buffer loaded (logic not included) | 25.1 and 25.4 mW | ≤ 90 mW | loop bench, transistor run at tt | schematic |
| time per transistor time point | 57 to 60 ms | | loop bench, transistor run at tt | schematic |
| DCO fine range R at 3.84 GHz | 9.5 MHz | | `benches/dco_tb.sp` at tt | schematic |
| average fine step at 3.84 GHz | 9.3 kHz | ≤ 50 kHz | `benches/dco_tb.sp` at tt | schematic |
| TDC step | 9.7 ps (tt), 13.2 ps (ss) | < 15 ps at ss | `benches/tdc_tb.sp` sweep | schematic |
| closed-loop bandwidth and peaking at nominal gain | 1.02 MHz, 0.70 dB | 0.75 to 1.25 MHz, ≤ 1 dB | `build/bin/adpll_model` small-signal check | model |

Band search, the I1 trim, the watchdog, phase noise, jitter, spur, the layout of the fine bank
and the corners ss and ff of the loop are not built. Each is listed in `signoff/pending`, and
CI prints that list.

## Set-up

On a fresh machine of the project's kind, two commands from the project's root do all of it:

| command | what it does |
|---|---|
| `make signoff` | builds the model, then runs the sign-off (the main job) |
| `make test` | builds and runs the project's own tests (measurements, model, logic reset) |

`bash .ci/run` does both on a clean clone and prints the pending list. `make tables` writes
the sizing tables into `build/tables/`, and `make loop-full` runs the full transistor settle,
which takes longer than CI allows.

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
