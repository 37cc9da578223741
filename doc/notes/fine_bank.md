# Fine bank linearity

The fine bank of this release is a thermometer array of 255 identical cells on an 8-bit code.
It replaces the first bank (15 MIM units over a varactor LSB on an R-2R ladder), whose
upper-unit boundaries moved the loop gain with the lock code and reversed at every boundary of
the tracking window at ff (design review C-2, C-9, M-5, F-1), and a bridged MIM candidate that
did not become linear in five forms (M-1 to M-8). The later sections keep those banks' figures.

## Bank of identical cells

A cell is one 1 × 1 µm MIM tile on each source of the degenerated pair and a floating minimum
NMOS switch between the two plates, so only differential capacitance between the sources
switches (F-2). The cells sit in 19 groups: binary groups of 1, 2, 4 and 8 cells on g0 to g3 and
fifteen groups of 16 on g4 to g18, decoded by the logic from the code. A group of n cells has n
tile instances a side, one n-finger switch with unshared diffusion, one n-finger inverter and
one plate hold a side drawn for n cells' parasitic to the substrate. The fixed Cs is one MIM of
17.5 µm.

### Figures

Model bench (`benches/model.sh` at each corner on commit c53a563, law runs on the schematic,
trim and loop figures from the model):

| figure | tt | ss | ff |
|---|---|---|---|
| trimmed I1 code at N = 31 and 32 | 18, 24 | 28, 46 | 15, 20 |
| I1 margin of the worst of 512 cold starts (codes) | 14 | 12 | 12 |
| fine step from the admittance at 3.72 and 3.84 GHz (kHz) | 33.8, 34.6 | 42.3, 43.3 | 28.8, 29.9 |
| overlap at 3.72 and 3.84 GHz (%) | 73.6, 71.3 | 76.5, 76.1 | 66.3, 75.5 |
| largest drift of a law run (MHz) | 0.015 | 0.076 | 0.066 |
| bandwidth at the window's ends with the gain schedule (MHz) | 0.98 to 0.99 | 0.98 to 1.08 | 0.89 to 1.12 |
| worst cold start (µs), retrims | 17.68, 3 | 19.04, 3 | 19.72, 3 |
| CPU and wall time of the bench (s), beside two other benches | 1339, 1241 | 1291, 1203 | 1367, 1243 |

`fine` bench (`signoff sim signoff/adpll.toml fine --corner tt --samples 20` on commit
7d9102a, whose cells are those of this release, schematic): the smallest step over every code at I1 codes 1 and 62 is 9.25 to
14.05 kHz over the 20 samples, always at I1 code 1 and codes 8 to 32. Mean steps are 13.1 to
20.1 kHz at I1 code 1 and 42.4 to 63.0 kHz at code 62.

Forced-swing table (`benches/fine_table.sh tt` at I1 code 28, codes 13 to 17 and 125 to 129 in
one run, each read after its neighbour, fixed Cs 18.9 µm, schematic):

| step | 13→14 | 14→15 | 15→16 | 16→17 | 125→126 | 126→127 | 127→128 | 128→129 |
|---|---|---|---|---|---|---|---|---|
| tank capacitance (aF) | 17.5 | 13.7 | 17.6 | 13.8 | 17.0 | 16.2 | 20.4 | 16.3 |

Every step is positive. The 16-cell carry at 127→128 is 1.24 mean steps, and the lone cell of
g0 weighs 0.8 to 0.95 of a cell inside a group.

The model bench reads the bank as a code table at the trimmed I1 of N = 32 (model notes, "Fine
table"). At tt on commit 2c1b47a (I1 code 24, schematic) the 20-code gains run from −4.50 to
+5.31% of the smooth law, falling steadily with the code, and the group boundaries read 0.98 to
1.21 local mean steps, with no reversal; the table costs 164 CPU s. The first run of the table
on this bank, at the 10 ps step taken over from an earlier bank, read the steps wrong by up to
20 mean steps (E-6).

In the CI run of commit d470446 the table gave 20-code gains of −1.49 to +1.63% at ss and
−3.62 to +3.74% at ff, and boundaries of 0.98 to 1.13 and 0.98 to 1.44 mean steps, with the
figures at tt as above, and the fine bench's smallest step was 9.25 kHz again.

The loop bench holds lock on this bank at tt and N = 32 (commit 4a14634, schematic): drift
0.009 step a period, model agreement 5.97%. Its runs on commit 7d9102a had drifted −0.13 to
−0.15 step a period at tt and ss because the bench read the phase at the reference buffer's
output, where the dither code moves the edge by 1.61 ps a code at tt (E-4, loop notes). In the CI
run of commit d470446 it held lock at every corner and N, with model agreement of 6.0 to
17.3% (datasheet).

### Design failures met

- With its own switch, driver and holds on every cell, the bank made a law run cost 1,365 CPU s
  and a point of the loop deck 215 ms (42 ms on the first bank). One switch and one driver a
  group with a hold on every plate still ran over 770 CPU s a law run (stopped there), and one
  hold a side a group brought it to about 250 s: each of the kit's high-ohm poly resistors is a
  nonlinear expression with four further elements, and the bank had 510 of them (E-1).
- Sized on the forced table for 27 kHz at tt and I1 code 28, an 18.9 µm fixed Cs put the trim at
  I1 codes 28 and 47 at tt and 44 and 62 at ss, where 136 of 512 cold starts ended unlocked,
  and at ff the fit found no curvature for a range shorter than its mid slope times 255 (E-2).
  The step at the lock code in the oscillator is smaller than the forced table reads, as M-8
  found for the candidate. The fixed Cs was then sized on the law runs.
- One minimum inverter for a whole group weighed its cells unequally (F-14), so each group's
  inverter is n cells' worth.
- The fine table taken over at 10 ps a step from an earlier bank read this bank's steps wrong
  by up to 20 mean steps; it runs at 2 ps (E-6).
- The loop bench's phase, read at the reference buffer's output, carried the dither code and
  looked like a drift of −0.15 step a period; it is read at the reference pin (E-4).

## Layout

The cell is drawn by `layout/dco_fine.py`, a gdstk script that writes `build/gds/dco_fine.gds`
(`make layout`, which `make all` runs). Everything that belongs to one source is drawn once and
placed twice, mirrored about the axis between ta and tb, so xpaira and xpairb, the sinks, the
diode's halves, the bank's tiles, plates, holds and spines and their wiring are exact mirror
images. The centre column (switches, inverters and the input bus), the cross-coupled gate links
and the fixed Cs's two leads are drawn once across the axis. The picture below is generated from
the built GDS by `make layout-png`.

![dco_fine layout](../dco_fine_layout.png)

### Floorplan

From the top, the cell holds the degenerated pair in one guard ring with the ta and tb buses
above it, the fixed Cs on the axis, the bank's array and, at the bottom, xsinka and xsinkb with a
half of the diode below each. The sinks and the diode are about 165 µm from the pair, and the
switches, inverters and holds sit in the array. The outline is 121 × 211 µm, 25,638 µm² by LVS.

The array has 21 rows at a pitch of 6.6 µm. Each of the 19 groups has a row of its own, and the
top and bottom rows are dummies. A row holds, from the axis outwards on each side, the group's
switch and inverter in the centre column, its tiles on one met3 plate, its hold, and the met4
spine of that side's source. A group of 16 has 2 × 8 tiles at a pitch of 1.84 µm, and a binary
group has its 8, 4, 2 or 1 tiles in the outer columns of the same grid, next to its hold. The
tiles' top plates are on the source side (met4 strips to the spine), and the bottom plates are
the group's pa or pb. The thermometer groups are placed outwards from the middle rows in turn,
g4 below the binary rows and g5 above them, then g6 below and g7 above, so that every run of
groups that the code turns on keeps its centroid near the array's centre. Every group of 16 has
a row of the same pitch on both sides, a binary row beside g4 and g5 and a dummy row beside g17
and g18. The dummy rows' plates are tied to their top
plates and to sa or sb, so netgen sees shorted capacitors and drops them.

The centre column holds, in each row, the group's n one-finger switches on separate diffusions
under one gate line (pa contacts above the gate, pb below), a substrate tie strip, and the
inverter of n fingers with its PMOS in an n-well of its own and an n-well tie strip on vdd. Every
inverter input runs to its own met2 line in a bus of 19 lines on the right of the column, and
vdd runs in met2 on the left. The bus and vdd leave the array at the bottom, between the sink
blocks, where the ports g0 to g18 and vdd are labelled.

### Metal and current

The widths are set by the open PDK's estimated electromigration limits, 0.65 mA/µm for met1
and met2 and 1.5 mA/µm for met3 and met4 (SkyWater gives no figures), for 4 mA a side through
the pair and the sinks.

| path | current | metal | limit |
|---|---|---|---|
| pair drain or source strip (two fingers) | 1.0 mA | met1 and met2 0.52 µm, met3 0.45 µm | 1.35 mA |
| ta, tb and the pair's sa, sb buses | 4 mA | met3 and met4, 2 µm | 6 mA |
| spine from the pair to the sinks | 4 mA | met4, 6 µm | 9 mA |
| sinks' sa, sb buses | 4 mA | met3 and met4, 2 µm | 6 mA |
| sink drain or source strip (two fingers) | 0.4 mA | met1, met2 and met3 0.37 µm | 1.0 mA |
| vss bus, each half | 6 mA | met3 and met4, 3.8 µm | 11.4 mA |
| i1 bus, each half of the diode | 2 mA | met3, 2 µm | 3 mA |

The pair's and the sinks' diffusion strips are 0.6 and 0.45 µm wide, against the schematic's
0.29 µm, to carry those strips. The gate links of the cross-coupled pair carry only the gates'
charging current and are 0.3 to 0.5 µm of met1 and met2.

### Guard rings

Substrate ties surround the pair, the centre column (with a tie strip between the switch and
the inverter of every row and between rows) and each sink block, and a tie ring surrounds the
whole cell. Each inverter's n-well has its own tie strip to vdd. The rings reach vss through the
vss bus and the outer ring.

### Checks and extraction

`signoff run signoff/dco_fine.toml --only drc,lvs,pex` on commit 3d8c6a3:

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck sky130A_mr.drc (front end, back end, grid) or in Magic's full rules |
| lvs | 611 devices and 24 ports match |
| pex | 1290 fF of wiring capacitance, no resistors (parasitics "c") |

sky130A_mr.drc has no rule for the npc's enclosure of a poly licon outside the core (licon.15,
0.1 µm). The kit's other KLayout deck, sky130A.lydrc, has it. Run by hand with its front-end
rules on (`klayout -b -r` on a copy with FEOL = true, on the GDS of commit 6fb0d79, outside CI),
it prints no licon.15 item. It prints licon.1 (1024), licon.7 (256), licon.12 (3), m3.3ab (79)
and m4.5ab (52), the same counts as on the GDS before that commit. From the deck's rule text, not
tested further: licon.1 and licon.7 hit the 0.19 × 2.0 µm head licons of the xhigh holds, since
the deck exempts resistor licons only under rpm (86/20) and these carry urpm (79/20). licon.12
hits every diffusion wider than 5.7 µm, with licons or not. m3.3ab and m4.5ab are coincident edges
where the deck splits one shape into its wide and narrow parts. No check in CI runs this deck.

Wiring capacitance of the extracted netlist (`signoff extract signoff/dco_fine.toml dco_fine`,
same commit), in fF, device capacitances not included:

| net | total | to vss | ta–sa or tb–sb | sa–sb | to i1 | to the group plates | ta–tb |
|---|---|---|---|---|---|---|---|
| ta | 39.98 | 3.99 | 30.23 | | | | 4.05 |
| tb | 39.90 | 3.87 | 30.28 | | | | 4.05 |
| sa | 264.28 | 132.41 | 30.23 | 27.71 | 11.34 | 60.91 | |
| sb | 268.97 | 136.87 | 30.28 | 27.71 | 11.34 | 60.91 | |

sb carries 4.5 fF more to vss than sa because the fixed Cs's bottom plate is on sb. The plates'
wiring to their source is 0.24 to 0.28 fF a tile in every group (0.28 fF for g0, 3.77 fF for a
group of 16). Each group's pa and pb carry 3.3 to 4.8 fF to vss, most of it in the met3 line
from the plate to the switch, which is about the same for every group and so weighs far more
on a binary cell than on a cell of 16 (3.40 fF on g0's one tile, 4.33 fF on the 16 tiles of g4).
The two groups of 16 next to the dummy rows (g17, g18) carry 4.06 fF to their source against
3.77 fF for the others, since a dummy plate on sa or sb replaces a neighbouring group's plate.

`benches/dco_fine_extracted_tb.sp` (`benches/run.sh benches/dco_fine_extracted_tb.sp tt`) loads
the extracted netlist with the tank nodes held at 1.0 V, I1 = 2.5 mA into i1 and fine code 128,
and reads the operating point and the small-signal admittance between ta and tb at 3.84 GHz.
The same deck with the schematic in place of the extracted netlist gives the second column:

| figure | extracted | schematic |
|---|---|---|
| sa, sb (V) | 0.2916, 0.2916 | 0.2916, 0.2916 |
| pair current a side (mA) | 1.149 | 1.149 |
| differential capacitance (fF) | +18.07 | −21.53 |
| differential conductance (µS) | −6975 | −6629 |

The drawn cell therefore adds about 40 fF across the tank at this bias, about 3.3% of the 1.2 pF
tank. No oscillator or loop bench has run on the extracted cell.

### Fine step of the drawn bank

The row fine_step_drawn of the dco_fine configuration (at most 50 kHz) is given by the command
bench `admittance` (`benches/admittance.sh`). It runs `benches/fine_admittance_tb.sp` on the cell
that signoff gives it, extracted once drawn, with iref and i1dac from their schematics feeding
i1. Each point forces ta and tb with the oscillator's swing and common mode at fine codes 0 and
255, and the change of the in-quadrature capacitance is converted to an average step as
Δf = f·ΔC/(2·C)/255, with C = 1/(ω²·1.52 nH). The points are both tank frequencies (3.72 and
3.84 GHz) at I1 codes 1, 16, 32, 48, 62 and 63, at 2 ps a step, two runs at a time. The figure
is the largest step over all of them. Any run that fails or prints no capacitance fails the
bench.

The swing and common mode come from the model bench's schematic runs at each corner in the CI
run of commit d470446 (law runs at I1 codes 8, 28 and 48 on the 3.84 GHz band, the start-up run
at code 63, and the 3.72 GHz law run at code 28), interpolated in I1 code. The bench holds those
values and the rule. Against the same CI run's overlap runs at the trimmed codes, the rule reads
the swing within 0.02 V. On the extracted cell at tt, 3.72 GHz and I1 code 62, a swing 0.02 V
lower or higher moves ΔC by +2.7% or −2.6% (6.189 and 5.869 fF against 6.026 fF).

Average fine step in kHz, on commit a101059. The extracted columns are from
`signoff run signoff/dco_fine.toml -j 1`, and the schematic columns from
`bash benches/admittance.sh CORNER`, which takes cells/dco_fine.sp and a header made by
`benches/run.sh` for the corner:

| tank frequency (GHz), I1 code | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| 3.72, 1 | 15.53 | 25.65 | 18.20 | 30.88 | 13.01 | 21.91 |
| 3.72, 16 | 23.04 | 34.00 | 26.35 | 40.10 | 20.39 | 29.32 |
| 3.72, 32 | 29.98 | 40.51 | 32.92 | 46.62 | 27.64 | 35.60 |
| 3.72, 48 | 35.95 | 45.44 | 38.16 | 50.83 | 33.66 | 41.26 |
| 3.72, 62 | 36.50 | 44.74 | 38.26 | 49.67 | 34.89 | 41.86 |
| 3.72, 63 | 36.27 | 44.43 | 38.04 | 49.31 | 34.72 | 41.62 |
| 3.84, 1 | 13.99 | 24.07 | 13.41 | 24.86 | 12.67 | 21.66 |
| 3.84, 16 | 21.26 | 32.25 | 21.12 | 33.73 | 19.99 | 28.98 |
| 3.84, 32 | 28.13 | 38.34 | 27.87 | 39.93 | 27.13 | 35.03 |
| 3.84, 48 | 33.82 | 42.62 | 32.89 | 43.51 | 32.96 | 40.26 |
| 3.84, 62 | 34.28 | 41.65 | 33.16 | 42.56 | 34.07 | 40.58 |
| 3.84, 63 | 34.06 | 41.35 | 32.98 | 42.26 | 33.90 | 40.32 |
| largest (fine_step_khz) | **36.50** | 45.44 | **38.26** | 50.83 | **34.89** | 41.86 |
| CPU and wall time of the bench (s) | 658, 330 | 127, 63 | 664, 342 | 132, 68 | 995, 521 | 140, 72 |

The row is met at every corner on the extracted cell, with 11.7 kHz of margin at ss. The largest
extracted step falls at 3.72 GHz and I1 code 62 at every corner, and codes 62 and 63 differ by
under 1%.
Point by point the extracted cell reads 0.54 to 0.84 of the schematic's step, the lower ratios
at I1 code 1, and its largest step at tt is 0.80 of the schematic's. No run has yet separated
which part of the drawn wiring takes the difference. On the
schematic the step at ss reaches 50.83 kHz (3.72 GHz, I1 code 48), over the limit, so only the
drawn cell meets the row. The model bench of the adpll configuration still simulates the
schematic, at the trimmed codes only.

The whole configuration took 20 minutes of wall time, of which Magic's DRC took 684 s beside the
first two corners' benches. The extracted cell costs about 27 to 41 CPU s a run against about
5.5 s for the schematic.

The bench's first run under signoff failed on an unknown dco_fine: it wrote the cells with the
iref and the DAC to cells.spice in its own folder, which is signoff's netlist itself, so the
netlist was emptied before it was read. The bench's cells go to bench_cells.spice.

### Design failures met

- ta was shorted to vss: xpairb's gate link rose in met1 into the pair's guard ring. The ring's
  top side was moved 0.26 µm up.
- The sinks were not on sa and sb: their buses had met3 and met4 without cuts between them,
  and the spine is met4. The buses got via3 arrays.
- g0's plate had 1.90 fF to sa against its 2.65 fF tile, since the met3 bridge from the plate to
  the hold ran 16 µm under the met4 strips. The binary groups' tiles were moved to the outer
  columns next to the holds and the bridge narrowed to 0.4 µm between the strips, which gives
  0.28 fF.
- The pair's strips in met1 to met4 put 39 fF between ta and sa. Without met4 on the strips it is
  30 fF, and the limit of a strip is 1.35 mA for its 1.0 mA.
- The vss bus was first 1.8 µm (5.4 mA) for up to 6 mA a half. It is 3.8 µm.
- The fixed Cs's tongues to the source buses were wider than 3 µm and made Magic's wide-metal
  spacing apply to the pair's strips above them. They are 2.8 µm.
- The npc over the pair's gate bar enclosed the bar's end licons by 0.085 µm, against licon.15's
  0.1 µm, because it was drawn from the poly bar's outline and not from the licons'. It is drawn
  from the licons' extent plus 0.1 µm.

Still open in the drawing: the spine sits beyond the holds, so every row's two met4 strips cross
the hold column, and those strips and the spine give most of the 132 to 137 fF from each source
to vss. The sa–sb wiring of 27.71 fF, in parallel with the fixed Cs, is not yet traced to a part
of the layout.

## Benches

| bench | what it gives | time |
|---|---|---|
| `benches/fine_table.sh CORNER CODES_FILE` | the bank's tank-side capacitance at each code of a list, in one transient with the pair forced at the tank's frequency and amplitude, 40 cycles of settling and 8 of measurement a code | 33 s a code for the present bank, 21 s for the candidate |
| `benches/fine_window.sh CORNER I1_CODE` (`make fine-window`) | 20 codes over the window 384 to 639: the three boundary steps in local mean steps and the 20-code gains against a quadratic law through the same points | about 11 CPU minutes a corner |
| `benches/fine_cs.sh` (on a branch that was not kept) | small-signal Cs between the sources at all 1024 codes, the pair left out | under a minute |
| `benches/with_candidate.sh FILE COMMAND` | any bench with a candidate cell in place of the cell of the same name | as the bench |

None of them runs in CI, and no row reads them yet.

## First bank over the tracking window

Runs of `make fine-window` (schematic) at I1 codes near the N = 32 trim of the model bench, at
3.84 GHz with 0.8 V of differential swing, give:

| corner, I1 code | boundary steps at 448, 512 and 576 (local mean steps) | 20-code gains against the law | mean step |
|---|---|---|---|
| tt, 28 | 9.5, 14.0, 13.8 | −43.8 to +44.7% | 9.3 kHz |
| ss, 42 | 26.9, 29.0, 28.9 | −83.0 to +87.8% | 12.2 kHz |
| ff, 20 | −13.3, −5.6, −4.5 | −138.2 to +104.3% | 7.9 kHz |

At ff the varactor's span is larger than a unit, so every boundary in the window is a reversal
and the bank is not monotonic there. Neither the small-signal view nor the admittance bench's
6-cycle reading at codes 0 and 1023 shows it. The 20-code gains swing by tens of percent between
neighbouring windows, so the loop gain in lock depends on where the lock code falls.

## Toward a linear bank

Every switched weight of the candidate is a count of one 1 × 1 µm MIM tile, as strips 1 µm
wide like the coarse bank's, with a switch of one minimum finger a tile, so that unit and LSB
follow each other over the cap corners. The units are 16 tiles a side directly on the sources.
The LSB is a binary array of 1 to 32 tiles behind a bridge (a single plate of about 24 µm a
side), with a fixed part large against the array's swing so that the slope changes by about 10%
inside a segment. The fixed 15 µm Cs shrinks to 8 µm. The first candidate stood on a branch that was not kept; the version below stands in
`cells/candidate/dco_fine_bridge.sp`.

In small signal (fine_cs at tt) the LSB steps are 0.78 to 1.33 mean steps inside a segment, the
largest at the carries of bits 4 and 5, and every boundary is 6.8 steps, set by the bridge's
size. In
transient the bank behaves otherwise, and these failures were met in turn:

| attempt | result (fine table bench, tt unless named, schematic) | cause |
|---|---|---|
| plates floating when off, NMOS holds to ground when on | boundary at I1 code 28 a reversal of about 50 mean steps | the off plates sit near ground, and the off switch conducts on the negative swing |
| plates held at the source level through 80 kΩ across each plate | boundary −10.8, −4.9 and +1.65 steps at I1 codes 14, 28 and 48; +1.2 at ss (code 40), −9.1 at ff (code 18) | see below |
| the same with ideal switches (fixed 1.5 kΩ/n and 0.3 fF/n) | +5.2 and +5.8 steps at codes 14 and 48 | none: the MOS switch is the cause |
| the same with MOS switches without junctions | −10.5 and +0.5 | not the junctions |
| lvt switches of twice the width | −13.4 and −3.6 | not the on resistance |
| each tile shorted when off | 0.94 of the cell's 1.50 fF left when off (AC, one cell) | the shorting channel's capacitance to its gate sits on the source with no tile in series |
| gates fed through 300 kΩ/n (ideal) | LSB span over the unit 1.029 and 0.939 at codes 14 and 48, against 1.203 and 0.980 before | the gate follows the common mode, so the on channel stops loading it |
| and the LSB's fixed part to ground | 1.036 and 0.965 | the bridge then attenuates the common mode as it does the difference |

| gates through kit poly resistors of 300 kΩ over the tile count | 1.037 and 0.966 | as with ideal resistors |
| and MOS switches without junctions (fixed 0.2 fF a finger instead) | 1.040 and 0.967 | not the junctions |
| and two fingers a tile | 1.179 and 1.022, the unit 25% smaller | worse with switch size, so not the on resistance |
| ideal switches with the fixed part to ground | 0.947 and 0.929 | the bridge itself moves only 2% |

The on switch's channel is about 0.54 fF to its gate per finger, and the decoder and bit
inverters hold the gate at radio frequency, so an on cell loads the source in common mode, where
the sources swing about 0.17 V peak to peak at twice the tank frequency. Behind the bridge the
differential weight is a² (one quarter) but the common mode reaches the array almost whole, so
the LSB's 63 tiles load the sources about four times as much as a unit of 16 and the span moves
against the unit as the pair's drive changes with I1. The remaining 7% from code 14 to 48, about
4.5 steps at the boundary, grows with the switch's size and not with its resistance or its
junctions, which points at the channel's own capacitance to the body, a common-mode load that
the gate resistor does not remove. With the fixed part to ground the bridge still attenuates
common mode less than the difference, because the cells between pa and pb load only the
difference (about 14% more weight on the LSB's common-mode load). Cells whose switch goes to ground, one
tile and one switch of two fingers a tile on each side, load common mode and difference alike,
so the bridge treats both the same. With them, the bootstrapped gates and the fixed part to
ground, each code run from its own operating point and the plates held through ideal 10 MΩ, the
LSB span over the unit reads 0.857 and 0.878 at I1 codes 14 and 48 (tt), a change of 2.1%, close
to the 1.8% of ideal switches. The candidate on the branch is this version. Still open: a bias
for the off plates that draws no current from the sources when the cell is on (80 kΩ across the
plate draws about 5 µA a side, which moves I1 with the code) and adds little capacitance, the
range (about 1 fF of tank capacitance a unit at I1 code 48, about twice the present bank's, so
the units and the bridge are to be resized), the I1 headroom, the code transitions and the
corners.
As it stands (ideal gate resistors, fixed part to ground) the candidate gives at tt and I1 code
28 a boundary of +0.8 steps, a range of 9.27 fF of tank capacitance against 5.87 fF for the
present bank (1.58 times, where the plan asks about 1.11), and a centre about 4.1 fF (7 MHz)
below the present bank's at code 512 (fine table bench, codes 0, 511, 512 and 1023, schematic).
Its fixed Cs must therefore grow again before the coarse presets and the trim can take it.

## The bridged candidate (removed)

The branch of the candidate above was not kept, so the bank was built again from these notes,
with two changes:

- **Off plates.** Each cell's plates are held when the cell is off by a small PMOS to a plate
  level at half the supply (a 50 kΩ divider with 0.2 pF), gated by the cell's own gate, so no
  current leaves the sources while the cell is on (design review M-6).
- **Size.** Runs of six codes (0, 447, 448, 511, 512, 1023) at tt and I1 code 28 on the fine
  table bench, schematic, over these variants:

| units (tiles a side) | bridge, LSB fixed part, fixed Cs (µm a side) | range | value at code 512 | boundaries at 448 and 512 |
|---|---|---|---|---|
| present bank | | 5.87 fF | 50.21 fF | |
| 16 | 24.24, 24.44, 8.13 | 10.85 fF | 57.29 fF | 6.4, 8.4 steps |
| 16 | 24.24, 23.1, 10.7 | 9.65 fF | 59.32 fF | 0.3, 2.2 |
| 8 | 19.9, 25.95, 8.13 | 7.93 fF | 50.00 fF | 0.8, 1.7 |
| 6 | 18, 26.2, 8.13 | 6.86 fF | 46.56 fF | 1.2, 1.5 |
| 6 | 18, 26.2, 10 | 5.99 fF | 49.65 fF | 0.9, 1.3 |

The candidate takes units of 6 tiles with a fixed Cs of 9 µm, for about 1.1 times the present
range. Two runs then showed that it is not ready:

| run (schematic, outside CI) | result |
|---|---|
| `make fine-window` with the candidate, I1 codes 28, 42 and 20 | boundaries −7.7, −6.6, −6.8 steps at tt; −6.0, −5.1, −5.3 at ss; −14.0, −13.3, −13.6 at ff (reversals); 20-code gains −18.0 to +22.7% (tt), −13.4 to +15.4% (ss), −35.8 to +32.1% (ff) |
| the model bench at tt and ss with the candidate | fine range 6.04, 7.20, 7.91 MHz at I1 codes 8, 28, 48 at tt (k = 0.41) and 7.52, 8.52, 8.93 MHz at ss (k = 0.26), against 7.33, 9.79, 12.64 MHz (k = 0.81) and 8.58, 10.73, 12.81 MHz for the present bank in the CI run of c0c8dc0; 36 of 72 cold starts at tt and 64 at ss end in calfail at I1 code 62 |

The six-code run read code 447 right after a jump from code 0; read after its neighbours, or
from its own operating point (a run of 447 and 448 alone), the same boundary reverses by about
0.11 fF, so the sizing above is wrong by some 10 steps (design review M-7). With an ideal 0.9 V
plate level, or with four times the level's decoupling, the reversal stays, so the level's
droop is not its cause; with the PMOS holds taken to ground (plates left to float when off) it
is about one step. The forced-swing bench does not foresee the oscillator's range either
(M-8). One difference from the present bank, not yet run: the candidate puts about 0.4 pF from
each source to ground (the bridge in series with the LSB's fixed part, and the cells switched to
ground), where the present bank's Cs is differential alone, so the sources' common-mode swing at
twice the tank frequency is held down, which may change how the pair's effect grows with I1. Next for the bank: trace the history effect and the range's weak growth with I1 in the
oscillator itself, size on codes read after their neighbours, then the corners and the loop.

Both banks' law runs of the release before read a DCO that is still settling, and the fit takes the
drift as linear: at code 512 the repeated state reads 2.34 MHz (tt, I1 code 8) and 8.5 MHz (ss)
below the first for the present bank in the CI run of c0c8dc0, and 2.9 and 9.3 MHz for the
candidate, so the ranges of M-8 compare like with like but are not settled figures. A variant
with the LSB's fixed parts in series between pa and pb (their middle node to ground through
5 kΩ) made the model bench's fit fail at tt ("no fine-bank curvature gives a range of 5.73 MHz
with this Kdco"), with its code-512 states 2.8 MHz apart at I1 code 8; it is not kept.

## Fine bench

The `fine` bench (`benches/fine.sh` with the deck `benches/fine_tb.sp`) gives the row
fine_monotonic: the smallest fine step over every code of one mismatch sample, at both ends of
the I1 range (DAC codes 1 and 62), with I1 from i1dac and iref. signoff runs it once a sample on
20 fixed seeds at tt and gives each run its sample in the header. Outside signoff,
`SEED=N bash benches/fine.sh tt` draws sample N from the kit's mismatch models, and a run
without SEED has no mismatch. Each sample is one ngspice process, so every reading sees the
same draw.

The steps come from small signal, and the transient only scales them:

1. A unit AC current between the sources (sa and sb) at 3.84 GHz, at the operating point with
   the tank nodes at 1.0 V, gives Cs = Im(1/Z)/ω at code 0 and with each of the 19 group
   inputs set alone. Cs at any code is code 0's value plus the change of every group that the
   code takes out. This holds because the code moves no bias at the sources. The bench also
   reads codes 15, 16, 127, 128 and 255 whole, and fails when one of them differs from the sum
   by more than 1% of a cell.
2. Codes 0, 128 and 255 each run a transient from their own operating point with the tank
   nodes forced at 0.8 V differential, 5 cycles of settling and 3 measured at 40 points a cycle.
   The tank capacitance is fitted as a + b/Cs by least squares, and each step is converted to
   frequency as Δf = f·ΔC/(2·C_tank) with C_tank = 1/((2π·3.84 GHz)²·1.5 nH) = 1.145 pF.

The sign of every step is therefore the sign of the small-signal Cs step, and the fit sets only
its size. At I1 code 1 the two halves of the bank differ in slope by about 5% (fit residual
about 25 aF on a span of 3.2 fF), so a step's size carries that much error.

The transients average whole cycles of the linearized grid instead of using meas, because
meas rounds its limits to six digits. They start every code from its own operating point and
never switch the code inside a run. A code switched inside a run (codes 0, 128 and 255 read
8 to 16 cycles after their neighbour, I1 code 1, nominal) read 39, 38 and about 48 aF below the
same codes started from their operating points, while the step 127 to 128 was −12.5 aF both ways
and no node voltage of the two runs at code 128 differed by more than 54 µV at their last point.
This points at the time grid after the switching breakpoints, where the simulator's points
no longer fall on the linearized grid, rather than at the circuit, and it may be part of the
history seen in the fine table bench.

Printed figures:

| figure | meaning |
|---|---|
| `min_step_khz` | smallest step over codes 0 to 255 and both I1 codes (the row's figure) |
| `min_step_code`, `min_step_i1` | code that the smallest step reaches, and its I1 code |
| `max_step_khz` | largest step |
| `mean_step_khz_i1_1`, `mean_step_khz_i1_62` | mean step at each I1 code |
| `range_mhz_i1_1`, `range_mhz_i1_62` | fine range from code 0 to 255 |
| `cs_step_af_i1_1`, `cs_step_af_i1_62` | mean small-signal Cs step, one cell |
| `fit_residual_af_i1_1`, `fit_residual_af_i1_62` | largest gap between the transient readings and a + b/Cs |
| `superposition_gap_af` | largest gap between a whole code and the sum of its groups |
| `wall_s`, `cpu_s` | time of the sample |

Runs at tt (schematic, a first sizing of this bank, 15.5 µm fixed Cs and a hold on every plate):

| run | min step | at code, I1 code | max step | mean step at I1 1, 62 | fit residual at I1 1, 62 | superposition gap | CPU |
|---|---|---|---|---|---|---|---|
| `fine.sh tt`, no mismatch | 15.43 kHz | 1, 1 | 93.96 kHz | 21.33, 68.24 kHz | 24.9, 20.4 aF | 0.000 aF | 143 and 154 s |
| `SEED=1 fine.sh tt` | 15.99 kHz | 1, 1 | 100.39 kHz | 22.26, 70.92 kHz | 26.0, 17.6 aF | 0.041 aF | 146 s |
| `SEED=2 fine.sh tt` | 13.36 kHz | 2, 1 | 84.85 kHz | 18.68, 60.38 kHz | 22.0, 28.6 aF | 1.461 aF | 143 s |
| `signoff sim signoff/adpll.toml fine --corner tt --samples 2 -j 2` | 15.99 and 13.36 kHz | as above | as above | as above | as above | as above | 152 and 155 s |

signoff's samples 1 and 2 gave exactly the figures of `SEED=1` and `SEED=2`, and the row held
on both. Without mismatch every cell moves Cs by 1.025 fF at I1 code 1, and code by code the sum of the
groups matched the whole code at all 256 codes within 0.0001 aF (a run of every code at I1 code 1).
The smallest step falls at the bottom of the bank at the lower I1 code, where Cs is largest and
the pair weakest.

A sample costs about 145 CPU seconds on a shared machine. By the profiling runs, the
small-signal part takes about 25 s (50 AC analyses of about 0.45 s, each with its own operating
point) and each of the six transients about 20 s. The 20 samples are about 48 CPU minutes, so they fit the
8-minute budget only with the 8 cores to themselves.
