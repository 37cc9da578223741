# fantail-adpll

fantail-adpll is an integer-N all-digital PLL for SKY130 at 1.8 V (±5%, −40 to 125 °C). It
multiplies a 120 MHz reference by N = 31 or 32 to give the 3.72 or 3.84 GHz sampling clock of
an ADC. Its LC DCO is tuned coarsely by a switched MIM bank in the tank and finely by a bank
placed at the sources of a degenerated fraction of the cross-coupled pair, where its
capacitance reaches the tank shrunk by gm²/(2ω0C)². The fine bank is a thermometer array of 255
identical MIM cells in 19 groups, decoded by the logic from an 8-bit code. A 38-stage vernier TDC compares the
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

Figures of this release, from its CI run (`.ci/run` on a clean clone of commit fd5de29), as in
the datasheet. Schematic figures come from ngspice on the hand-written cells with estimated wire
loads, and model figures from the C++ loop model fitted at the corner to block runs made in the
same bench. The fine bank is the one drawn block, and its extracted figure comes from its own
configuration (`signoff/dco_fine.toml`). The loop and model benches still simulate its
schematic. The datasheet and the design notes give every corner and N.

| figure | tt | ss | ff | limit | run | kind |
|---|---|---|---|---|---|---|
| band overlap at 3.72 and 3.84 GHz (% of R) | 73.3, 73.8 | 75.8, 76.1 | 74.8, 72.2 | ≥ 30 | model bench | schematic |
| transistor loop locked, N = 31 and 32 | 1, 1 | 1, 1 | 1, 1 | 1 | loop bench | schematic |
| loop run's band and I1 code at N = 31 and 32, from the model bench's calibration | 241, 17; 305, 28 | 363, 25; 418, 49 | 70, 18; 153, 21 | | loop bench | model |
| model agreement, worst of N (%) | 6.4 | 8.6 | 10.6 | ≤ 20 | loop bench | both |
| self-test count error, worst of N | 0 | 1 | 0 | ≤ 1 | loop bench | schematic |
| supply power, logic excluded (mW) | 25.1 to 26.1 | 24.7 to 26.6 | 26.2 to 26.6 | ≤ 90 | loop bench | schematic |
| average fine step from the bank's admittance, 3.72 and 3.84 GHz (kHz) | 33.4, 36.3 | 41.1, 43.3 | 30.1, 30.3 | ≤ 50 | model bench | schematic |
| largest average fine step of the drawn bank, I1 codes 1 to 63 (kHz) | 36.50 | 38.26 | 34.89 | ≤ 50 | admittance bench | extracted |
| smallest fine step over 20 mismatch samples, I1 codes 1 and 62 (kHz) | 9.30 | | | > 0 | fine bench | schematic |
| TDC step (ps) | 9.57 | 12.90 | 8.20 | ≤ 15 | model bench | schematic |
| 20-code gains of the fine table against the law, at the N = 32 trim (%) | −4.38 to +5.19 | −1.52 to +1.65 | −3.68 to +3.82 | ±9 (plan) | model bench | schematic |
| group-boundary steps of the fine table (local mean steps) (schematic bank; larger on the drawn bank) | 0.98 to 1.22 | 0.98 to 1.13 | 0.98 to 1.44 | > 0 | model bench | schematic |
| bandwidth after trim, both N and the tracking window's ends (MHz) | 0.89 to 1.10 | 0.91 to 1.04 | 0.91 to 1.07 | 0.75 to 1.25 | model bench | model |
| peaking after trim (dB) | 0.82 | 0.81 | 0.81 | ≤ 1 | model bench | model |
| worst of 512 cold starts and 16 noisy starts to lock, all locked (µs) | 17.79 | 19.04 | 19.18 | ≤ 20 | model bench | model |
| dead oscillator ends in calfail, 512 starts | 1 | 1 | 1 | 1 | model bench | model |
| trimmed I1 code at N = 31 and 32 | 17, 28 | 25, 49 | 18, 21 | 1 to 62 | model bench | model |
| I1 margin of the worst cold start (codes) | 14 | 6 | 13 | ≥ 8 (plan) | model bench | model |
| largest drift of a law or overlap run (MHz) | 0.015 | 0.076 | 0.067 | ≤ 0.1 (plan) | model bench | schematic |
| DCO phase noise at 1 MHz (dBc/Hz) | −113.94 | −115.36 | −111.02 | ≤ −113 (stretch) | model bench | estimate from schematic runs |
| integrated jitter, 10 kHz to 60 MHz, mean of 8 seeds (ps rms) | 0.423 | 0.514 | 0.473 | ≤ 1.5 at ss, stretch 1.2 | model bench | model estimate |
| reference spur, worst of f_ref/2, f_ref and 2 f_ref (dBc) | | −73.2 | | ≤ −45 | model bench | schematic |
| lol after the reference stops (periods) | 51 | | | ≤ 64 | logic bench | model |
| logic bench cases failed | 0 of 15 | | | 0 | logic bench | model |
| outputs unknown after reset | 0 | | | 0 | logic bench, Icarus | RTL |
| logic's worst setup slack at slow and fast, routed (ns) | | −14.32 | −0.43 | ≥ 0 | `make flow`, outside CI | routed layout |
| logic's worst hold slack at slow and fast, routed (ns) | | 0.156 | 0.082 | ≥ 0 | `make flow`, outside CI | routed layout |
| logic's routing violations | 0 | | | 0 | `make flow`, outside CI | routed layout |

The I1 margin at ss misses the plan's 8 codes, and the DCO phase noise at ff misses the stretch
row; both are listed in `signoff/pending`. The flow's figures come from `make flow` on commit
10a141e, which is not in the sign-off configuration (the logic section of the datasheet).

The transistor loop runs (`benches/loop.sh`, schematic, the logic in Icarus) take the model
bench's pass at their corner (its law runs, TDC sweep and the calibration in the model fitted to
them), which runs once a corner within a sign-off run. Each run then starts in lock at the band
and I1 code that the calibration ends on and takes a phase step of ten TDC steps. In the CI run
the loop held lock at every corner and N, with a drift before the step of −0.006 to 0.009 step a
period, the first edge 0.05 to 0.14 step from the setpoint, model agreement of 0.3 to 10.6%
(loop-gain error −10.6 to +6.4%), count_error 0 or 1 and 24.7 to 26.6 mW of supply power, logic
excluded. Sign-off took 3396 s for the rows and 182 s for the faults, the drawn bank's
configuration ran beside it, and the whole CI run took 429.1 CPU minutes and 61.4 minutes of
wall time (loop notes, "Run time").

Sign-off applies each planted fault to a copy of the project and reruns the row or the bench
that must catch it.

| fault | row that must fail | state |
|---|---|---|
| `tests/faults/logic_dither_sign.patch`: the filter subtracts the dither's term | `logic_bench` | planted; the patched copy's six cold starts lock 0.83 to 0.84 step late (`benches/logic/bench.sh` on a patched clone of commit d794ea4, model) |
| `tests/faults/tdc_start_pullup.patch`: a start-stage pull-up drawn at the NMOS's width | the TDC bench, `benches/tdc.sh`, which fails a step over 15 ps at any corner (the model bench's `tdc_step` row reads the same sweep) | planted; the patched copy's sweep reads steps of 33.8, 52.2 and 23.0 ps at tt, ss and ff, against 9.57, 12.90 and 8.20 ps unpatched (`benches/tdc.sh` on a patched copy of the working tree committed as f950b17, schematic) |
| `tests/faults/layout_unit_via.patch`: the top-plate via of each plate's first MIM unit left out | `lvs` of the drawn bank | planted; LVS counts 79 MIM capacitors in the layout against 39 in the schematic (patched clone of commit 476f932, extracted) |
| `tests/faults/i1dac_bit5_copy.patch`: the trim DAC's bit 5 drawn as a copy of bit 4 | the DAC bench, `benches/i1dac.sh` | planted; I1 falls by 22.7 to 22.9% from code 31 to 32 at tt, ss and ff (faults check of the CI run of 13aa30c, schematic) |

The noise rows come from the model bench. In the CI run of commit fd5de29 the DCO's phase noise
at 1 MHz was −113.94, −115.36 and −111.02 dBc/Hz at tt, ss and ff with the vbp filter
(estimate from schematic runs), the integrated jitter at ss 0.514 ps as the mean of eight seeds
with a spread of 0.036 ps (model estimate, 0.634 ps by the linear loop), and the reference spur
at ss −73.2 dBc (schematic). Every noisy cold start locked. The datasheet's noise section gives
the parts and the runs.

The controller's loop filter has two stages, so the fine code acts 2.5 reference periods after a
TDC reading, with the gains scaled by 0.95 for the added period. The TDC samples with a
13-transistor TSPC flop and starts its reset 2.1 to 2.7 ns after the reference falling edge, so
the logic can hold its word through the clock tree. The stock OpenROAD flow (`make flow`, over
an hour a run, outside CI) still misses setup at the slow corner, and has not finished a routed
run. The filter's first stage now ends at the picked table entries and comes within 0.02 ns of the
slow corner after placement, but the second stage and the calibration's paths miss it by up to about 16 ns
(`make flow-placed`, the flow notes), and at the slow corner a period holds about 16 cells, one
wide add fewer than the filter's update needs in its two periods.

The four faults are planted. The model and loop benches do not yet simulate the extracted fine
bank. With the drawn bank the I1 trim does not reach the gain target at ss, so calibration there
ends in calfail. Each miss and each missing part is listed in
`signoff/pending`, and CI prints that list. The history of the first bank, the
reverted branches and the attempts at a linear bank is in the calibration and fine-bank notes.

Every simulator a bench starts (ngspice, and the loop model's runs) takes a slot of one pool
(`benches/pool.sh`) as large as the machine's cores, across both configurations and the faults'
copies, so the load stays at the cores. Waiters sleep on a lock, and the flow holds two slots
for its two threads. CI prints its total CPU time and highest load average.

## Set-up

On a fresh machine of the project's kind, two commands from the project's root do all of it:

| command | what it does |
|---|---|
| `make signoff` | builds the model, then runs the sign-off (the main job) |
| `make test` | builds and runs the project's own tests (measurements, model, logic, the trim DAC) |

`bash .ci/run` does both on a clean clone and prints the pending list. `make tables` writes
the sizing tables into `build/tables/`, `make loop-full` runs the full transistor settle,
which takes longer than CI allows, and `make fine-window` measures the fine bank over the
band-tracking window at tt, ss and ff. `make flow-placed` takes the logic through the stock flow to placement and prints the setup
slack of each failing register family at the slow corner. `make layout` draws the fine bank into
`build/gds/`, and `make layout-png` redraws its picture in `doc/`.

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
| `layout/` | the gdstk script that draws `dco_fine`, and the script of its picture |
| `signoff/` | the sign-off configurations (`adpll` of kind models, `dco_fine` of kind analog), the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
