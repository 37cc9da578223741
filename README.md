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

RESULTS_TABLE

## Set-up

On a fresh machine of the project's kind, two commands from the project's root do all of it:

| command | what it does |
|---|---|
| `make signoff` | builds the model and checks the logic, then runs the sign-off (the main job) |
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
