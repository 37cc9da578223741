# Fine bank linearity

The fine bank of this release is the first one: 15 thermometer units of 4.2 µm MIM a side and a
varactor LSB driven from an R-2R ladder, described in the DCO notes. It meets the fine-step row
on average, but its upper-unit boundaries and the varactor's slope inside a segment move the
loop gain with the lock code, and at ff every boundary of the tracking window reverses (design
review C-2, C-9, M-5, F-1). Its replacement, a thermometer array of identical MIM cells, is
built on a branch that is kept in the repository's history but not in this release (below).

## Bank of identical cells

The new bank (`cells/dco_fine.sp` at commit 8aa0c52) is 255 identical cells on an 8-bit
code. A cell is one 1 × 1 µm MIM tile on each source of the degenerated pair and a floating
minimum NMOS switch between the two plates, so only differential capacitance between the
sources switches. The cells sit in 19 groups (binary groups of 1, 2, 4 and 8 cells on g0 to g3,
fifteen groups of 16 on g4 to g18), and the logic decodes the code into the group inputs. A group
of n cells has n tile instances a side, one n-finger switch with unshared diffusion, one n-finger
inverter and one plate hold a side drawn for n cells' parasitic to the substrate. The fixed Cs
is one MIM of 17.5 µm.

The same commit carries the logic, the loop model, the DCO benches, the fit, the model bench and
the loop bench on the 8-bit word, the `fine` mismatch bench, and the restored fixes of the
calibration review (calibration notes). The model bench's code table stands on commit 9d6a777.
Both are in the history of this release through a merge that takes none of their changes, and
neither is released, because the loop bench does not yet hold lock on the new bank (below).

### Figures so far

Forced-swing table (`benches/fine_table.sh tt` at I1 code 28, codes 13 to 17 and 125 to 129 in
one run, each read after its neighbour, fixed Cs 18.9 µm, schematic):

| step | 13→14 | 14→15 | 15→16 | 16→17 | 125→126 | 126→127 | 127→128 | 128→129 |
|---|---|---|---|---|---|---|---|---|
| tank capacitance (aF) | 17.5 | 13.7 | 17.6 | 13.8 | 17.0 | 16.2 | 20.4 | 16.3 |

Every step is positive. The 16-cell carry at 127→128 is 1.24 mean steps, and the lone cell of
g0 weighs 0.8 to 0.95 of a cell inside a group. One cell at mid-code is about 27 kHz at 3.84 GHz,
10 codes cost 175 CPU s.

Model bench (`benches/model.sh`, fixed Cs 18.9 µm, schematic law runs and model):

| figure | tt | ss |
|---|---|---|
| R at I1 codes 8, 28, 48 (MHz) | 4.69, 5.86, 7.23 | 5.14, 6.44, 7.62 |
| k | 0.642 | 0.589 |
| drift of the law runs (MHz) | 0.009 at most | 0.071 at most |
| trimmed I1 code at N = 31 and 32 | 28, 47 | 44, 62 |
| overlap at 3.72 and 3.84 GHz (%) | 71.1, 73.5 | 75.0, 71.8 |
| fine step from the admittance at 3.72 and 3.84 GHz (kHz) | 32.3, 35.8 | 40.2, 35.8 |
| bandwidth at the window's ends with the gain schedule (MHz) | 0.90 to 1.02 | 0.90 to 1.02 |
| cold starts unlocked, of 512 | 1 | 136 |
| I1 margin (codes) | 9 | 0 |
| CPU and wall time of the bench (s) | 1380, 1245 | |

The trim lands about 19 codes higher than on the first bank, and at ss the N = 32 starts run
out of DAC, because the oscillator's step at the lock code is smaller than the forced table
read for it (the same gap as M-8). At ff the fit stopped: "no fine-bank curvature gives a range
of 5.22 MHz with this Kdco", since the bank's range there is shorter than its mid-code slope
times 255, which the law u/(1 − κu) with κ ≥ 0 cannot give. The fixed Cs was then sized on the
law runs to 17.5 µm, and the model bench on commit c53a563 met every model row at every corner:

| figure | tt | ss | ff |
|---|---|---|---|
| trimmed I1 code at N = 31 and 32 | 18, 24 | 28, 46 | 15, 20 |
| I1 margin of the worst of 512 cold starts (codes) | 14 | 12 | 12 |
| cold starts locked, worst lock time (µs), retrims | 512, 17.68, 3 | 512, 19.04, 3 | 512, 19.72, 3 |
| overlap at 3.72 and 3.84 GHz (%) | 73.6, 71.3 | 76.5, 76.1 | 66.3, 75.5 |
| fine step from the admittance at 3.72 and 3.84 GHz (kHz) | 33.8, 34.6 | 42.3, 43.3 | 28.8, 29.9 |
| bandwidth at the window's ends with the gain schedule (MHz) | 0.98 to 0.99 | 0.98 to 1.08 | 0.89 to 1.12 |
| largest drift of a law run (MHz) | 0.015 | 0.076 | 0.066 |

On the same cell the fine bench over 20 mismatch samples at tt gave a smallest step of 9.25 kHz
(`signoff sim signoff/adpll.toml fine --corner tt --samples 20` on commit 7d9102a, whose circuits
and benches 8aa0c52 keeps), and the logic
bench passed its 15 cases.

The loop bench did not hold lock on the new bank. From the presets (I1 code 28, the bands that
the model bench found there) it drifted −0.150 and −0.144 step a period at tt for N = 31 and 32, and
−0.129 and −0.131 at ss, so lock was not flagged; model agreement was 20.2% at tt and N = 31 and
15.6 and 15.5% at ss (`benches/loop.sh` on commit 7d9102a, schematic, about 1,550 CPU s a
run). The ff runs were stopped before their end to free the machine for CI. All four drift the
same way by about the same amount, which points at the lock code that the fits give the held
run rather than at one corner; it is not traced.

`fine` bench (`benches/fine.sh`, tt, fixed Cs 15.5 µm and a hold on every plate, schematic):
the smallest step over every code at I1 codes 1 and 62 was 15.43 kHz without mismatch, and
15.99 and 13.36 kHz on seeds 1 and 2, with mean steps of 18.7 to 22.3 kHz at code 1 and 60.4 to
70.9 kHz at code 62 (about 150 CPU s a sample). The 20 samples of the row were not run.

Logic bench on the 8-bit word (parameter sets mapped from the 10-bit fits): 15 of 15 cases at tt
and ff, 14 of 15 at ss, where the part at 0.7 G* ends at I1 code 62 in calfail as it did on the
10-bit word. In the loop model's sweep of 512 cold starts on the same sets every start locked
(worst 17.93, 19.04 and 17.95 µs at tt, ss and ff, model).

### Design failures met

- With its own switch, driver and holds on every cell, the bank made a law run cost 1,365 CPU s
  and a point of the loop deck 215 ms (42 ms on the first bank). One switch and one driver a
  group with a hold on every plate still ran over 770 CPU s a law run (stopped there), and one
  hold a side a group brought it to 245 s: each of the kit's high-ohm poly resistors is a
  nonlinear expression with four further elements, and the bank had 510 of them.
- One minimum inverter for a whole group weighed its cells unequally (F-14). Each group's
  inverter is n cells' worth.
- Sized on the forced table for 27 kHz at tt and I1 code 28, the 18.9 µm fixed Cs put the trim
  at I1 code 47 at tt and at the DAC's top at ss (above).

### Left to do on the branch

- The fit at ff fails where the bank's range is shorter than its mid slope times 255 (a signed
  curvature, or the straight-bank case of S-2); it did not occur with the 17.5 µm fixed Cs.
- The loop's drift before the step on the new bank (above), then the six loop runs.
- The code table of commit 9d6a777 at every corner within the model bench's time, and the CI
  time of the whole configuration.

## Benches

| bench | what it gives | time |
|---|---|---|
| `benches/fine_table.sh CORNER CODES_FILE` | the bank's tank-side capacitance at each code of a list, in one transient with the pair forced at the tank's frequency and amplitude, 40 cycles of settling and 8 of measurement a code | 33 s a code for the present bank, 21 s for the candidate |
| `benches/fine_window.sh CORNER I1_CODE` (`make fine-window`) | 20 codes over the window 384 to 639: the three boundary steps in local mean steps and the 20-code gains against a quadratic law through the same points | about 11 CPU minutes a corner |
| `benches/fine_cs.sh` (on a branch that was not kept) | small-signal Cs between the sources at all 1024 codes, the pair left out | under a minute |
| `benches/with_candidate.sh FILE COMMAND` | any bench with a candidate cell in place of the cell of the same name | as the bench |

None of them runs in CI, and no row reads them yet.

## Present bank over the tracking window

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

## The candidate in `cells/candidate` (this release)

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

Both banks' law runs in this release read a DCO that is still settling, and the fit takes the
drift as linear: at code 512 the repeated state reads 2.34 MHz (tt, I1 code 8) and 8.5 MHz (ss)
below the first for the present bank in the CI run of c0c8dc0, and 2.9 and 9.3 MHz for the
candidate, so the ranges of M-8 compare like with like but are not settled figures. A variant
with the LSB's fixed parts in series between pa and pb (their middle node to ground through
5 kΩ) made the model bench's fit fail at tt ("no fine-bank curvature gives a range of 5.73 MHz
with this Kdco"), with its code-512 states 2.8 MHz apart at I1 code 8; it is not kept.
