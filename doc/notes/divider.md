# Divider

The divider is a chain of five 2/3 cells with range extension. Cell 1 (`div_cml`) is CML and is clocked straight from the tank nodes. Cells 2 to 5 (`div_tspc`) are TSPC, each clocked by the output `o` of the cell before it. Each cell takes its modulus input `mi` from the output `mo` of the cell after it. The last active cell has its `ext` input set, which makes it treat `mi` as always asserted, so the chain runs with four or five cells. With k active cells the ratio is N = 2^k + p0 + 2 p1 + 4 p2 + ... + 2^(k-1) p(k-1), which covers 16 to 31 with four cells and 32 to 63 with five.

The feedback edge `fb` is the output of `retime`, a static master-slave flip-flop that samples the `mo` of cell 2 on the falling edge of `o1`. `mo2` is high for one period of `o1` once every N input cycles, and it is launched by the same `o1` rising edge in every period, so only one TSPC cell delay separates it from the clock of `retime`. The gated ripple counter (`counter`) counts `o1`.

## Cell logic

Every cell holds three flip-flops clocked on the rising edge of its input clock. `q1` is the output `o` and `q3` is the modulus output `mo`.

| flip-flop | next state | reset value |
|---|---|---|
| q1 | q3 if sw, otherwise not q1 | 0 |
| q2 | q1 | 1 |
| q3 | q2 and mieff | 0 |

Here mieff = mi or ext (in `div_cml`, mieff = mi) and sw = mieff and p. Without a swallow the cell toggles `q1` and divides by 2. When the modulus window is open and p = 1, the edge that ends the second input cycle of an output period sends the cell into a third cycle with q1 = 0 and q3 = 1, and the next edge sets `q1` again. The decision is taken at the second input edge of the output period, so `mi` has nearly two input cycles to settle. In the TSPC cells that is ample. In cell 1 it is not, as described under open issues. A stale `sw` at the first or third edge of a period cannot change the sequence, because `q3` is 0 at the first edge and `q1` is set at the third edge whichever input the multiplexer selects.

The reset state (q1, q2, q3) = (0, 1, 0) is the end of an output period with the modulus window closed. During reset every `o` is low, so the TSPC cells see a low clock, which is the phase in which their reset devices can force the output node without a fight. After `rst` falls, the first rising input edge sets `q1` of cell 1, and the chain starts from the same state every time.

`div_cml` builds the three flip-flops from six CML latches with lvt pairs, 200 uA tails (4x unit on vbn) and 2.3 kohm poly loads (about 0.45 V swing). The multiplexer of `q1` and the AND gate of `q3` are CMOS-driven switches placed between the clock pair and the data pairs of the master latch, since `sw` and `mi` are static for at least one input cycle. Each latch has an NMOS from the output that must be low to its tail node, driven by the buffered `rst`. With a 1.8 V gate it takes the whole tail current from the clock pair. Two converters (`q1` to `o`, `q3` to `mo`) shift the CML levels down with lvt followers on 25 uA, drive an lvt pair with a PMOS mirror load on 100 uA and restore the edges with two inverters. The `mo` of cell 1 is not used in the chain.

`div_tspc` uses regular-Vt devices only. In simulation the first TSPC cell runs at 1.92 GHz at ss without lvt devices, so none were added. Cell 5 is clocked in every mode, and at N = 31 it runs as an idle cell whose `mo` is ignored by cell 4.

## Programming

The logic drives p0 to p4 and the ext inputs x2 to x5 of cells 2 to 5. Cell 1 has no ext input because it is never the last cell.

| N | p0 | p1 | p2 | p3 | p4 | x2 | x3 | x4 | x5 |
|---|---|---|---|---|---|---|---|---|---|
| 32 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| 31 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 1 | 0 |
| 33 (align slip at N = 32) | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| 30 (align slip at N = 31) | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 1 | 0 |

An align slip is made by inverting p0 for one reference period, which moves the feedback edge by one DCO cycle (later at N = 32, earlier at N = 31). Exactly one of x2 to x5 must be set. For a general N from 16 to 31, x4 is set and p0 to p3 are the four low bits of N. For N from 32 to 63, x5 is set and p0 to p4 are the five low bits.

## Ports

| block | ports | notes |
|---|---|---|
| divider | inp inn p0 p1 p2 p3 p4 x2 x3 x4 x5 rst fb o1 vbn vdd vss | level above the cells, in `top/divider.sp` |
| div_cml | inp inn mi p0 rst o mo vbn vdd vss | inp and inn from the tank, 0.8 V DC |
| div_tspc | ck mi p ext rst o mo vdd vss | |
| retime | d ck rst q vdd vss | d from cell 2 mo, ck from o1 |
| counter | ck en clr q0 ... q11 vdd vss | q0 is the LSB |

Every logic input (mi, p, ext, rst, en, clr, d, ck of the CMOS cells) meets one inverter inside the cell. `rst` is active high and clears the divider cells and `retime` (q = 0). `vbn` drives the gates of the six latch tails and of the converter bias devices in `div_cml`, which together carry 30 units (1.5 mA at a 50 uA unit). The level above adds wire estimates of 15 fF on `o1`, 5 fF on `mo2`, 20 fF on `rst` and 10 fF on `fb`.

The CML latches work from the unit current of the bench (an ideal 50 uA). The constant-gm reference gives 33 to 77 uA over the supply and temperature crossings, which moves the CML swing by the same ratio. The low end has not been simulated.

## Retime timing

Cell 2 launches `mo2` about 200 ps after the rising edge of `o1` at tt. `retime` captures it on the falling edge of `o1`, one input cycle after that rising edge, through a clock path that copies the clock-to-`mo` path of `div_tspc` (two inverters, two stacked stages and an inverter) followed by four more inverters. The capture edge therefore moves with the data edge over corners. The alternative of sampling the last cell fails, because a ripple through three or four TSPC cells moves by more than the 25% window (130 ps at 3.84 GHz) between corners.

| corner | mo2 delay from o1 rise (ps) | ripple o1 to o4 (ps) | ripple o1 to o5 (ps) |
|---|---|---|---|
| tt | 199 | 492 | 639 |
| ss | 259 | 648 | 843 |
| ff | 156 | 384 | 497 |

These are schematic figures from `benches/div_tb.sp` at N = 32. The spread of `mo2` is 103 ps, against 264 ps for the three-cell ripple and 346 ps for the four-cell ripple.

`benches/div_retime_tb.sp` measures the margins directly. It runs cell 1 and cell 2 (as the last cell) with a reference `retime`, and two copies of both cells whose input sine and reset release are moved earlier or later by a trial shift. The copies clock two probe flip-flops that sample the reference `mo2`, so only the clock moves against the data. A bisection of eight steps finds the largest shift at which the probe still captures the same `mo2` pulse, checked at the expected pulse and one `o1` period on either side. The margins are given as a share of the `o1` period (2/fin).

## Reset and align

The feedback edge follows the release of `rst` by a fixed count of input cycles. At N = 32, `fb` rises after the 30th rising input edge that follows the release, and at N = 31 after the 14th. The release of `rst` is asynchronous to the DCO, so the first counted edge is the first one after the internal reset of `div_cml` has fallen. A release within a few tens of picoseconds of an input edge can move the count by one.

## Counter

`en` is sampled by a TSPC flip-flop on the rising edge of the counted clock and then passed through a latch that is transparent while that clock is low, and `gck` is the AND of the clock and the latch output. The gate therefore opens and closes only while the clock is low, and never cuts a pulse. Stage 0 is clocked by `gck` and every other stage by the inverted output of the stage before it. `clr` forces every stage and the enable flip-flop to 0 with either clock level.

A stage whose clock rests high after the gate closes holds its count on a dynamic node. The logic must capture q0 to q11 within a few reference periods of closing the gate. The hold time at 125 C was not measured.

## Results

All figures are schematic figures. The input is 0.8 V peak differential at 0.8 V DC through 100 ohm per side, and vbn comes from a diode-connected unit NMOS on an ideal 50 uA source.

First cell alone (`benches/div_cml_tb.sp`, 3.84 GHz, p0 = 0, `o` loaded by three inverter inputs and 15 fF). The last row is the slow corner at the top of the DCO range with the worst tank swing, dividing by 3.

| corner | o_period_ps | duty_pct | clock_to_o_ps | power_mw | cin_ff |
|---|---|---|---|---|---|
| tt | 520.7 | 49.3 | 254 | 2.50 | 34.8 |
| ss | 520.8 | 49.3 | 322 | 2.14 | 36.5 |
| ff | 520.8 | 49.3 | 221 | 2.78 | 33.6 |
| ss, 4.15 GHz, 0.5 V, divide by 3 | 722.8 | 32.3 | 314 | 1.97 | 38.9 |

`cin_ff` is the capacitance of one input at the fundamental, from the in-phase and quadrature parts of the current through the 100 ohm source over twenty input cycles. `clock_to_o_ps` runs from the rising zero crossing of inp minus inn to the rising edge of `o`.

Whole divider (`benches/div_tb.sp`, `fb` loaded by an inverter and `o1` by a counter input). `reset_latency_cycles` runs from the falling edge of `rst` to the first rising edge of `fb`. `input_to_fb_ps` runs from the input edge that ends the period to the rising edge of `fb`. `power_mw` is the supply of the divider level over one feedback period.

| corner | N | ndiv | fb_period_ps | reset_latency_cycles | input_to_fb_ps | power_mw |
|---|---|---|---|---|---|---|
| tt | 32 | 32.00 | 8333.3 | 32.98 | 757 | 3.89 |
| tt | 31 | 31.00 | 8333.3 | 17.01 | 756 | 3.73 |
| ss | 32 | 32.00 | 8333.4 | 33.88 | 989 | 3.45 |
| ss | 31 | 31.00 | 8333.4 | 17.88 | 990 | 3.30 |
| ff | 32 | 32.00 | 8333.4 | 32.41 | 609 | 4.28 |
| ff | 31 | 31.00 | 8333.4 | 16.46 | 610 | 4.11 |

With `slip=1` the bench inverts p0 for one reference period from 30 ns, and `ndiv_slip` reads 33 at N = 32 and 30 at N = 31 (tt). Moving the release of `rst` over one input cycle in four steps (`trel` of 1.0, 1.065, 1.13 and 1.195 ns, tt, N = 32) gave latencies of 32.98, 32.73, 32.48 and 33.23 cycles. In all four runs `fb` followed the 30th rising input edge after the release.

Retime margins (`benches/div_retime_tb.sp`, share of the `o1` period).

| corner | N | setup_margin_pct | hold_margin_pct |
|---|---|---|---|
| tt | 32 | 40.6 | 38.2 |
| tt | 31 | 40.0 | 57.0 |
| ss | 32 | 39.8 | 33.5 |
| ff | 32 | 42.9 | 39.8 |

At N = 31 cell 1 divides by 3 in the period that holds the `mo2` pulse, which lengthens the hold side.

Counter (`benches/counter_tb.sp`, the divider running at N, `en` high for 8 reference periods of 8.333 ns).

| corner | N | count | expected | power_mw |
|---|---|---|---|---|
| tt | 32 | 128 | 128 | 0.47 |
| tt | 31 | 120 | 120 | 0.44 |
| ss | 32 | 128 | 128 | 0.43 |
| ff | 32 | 128 | 128 | 0.51 |

## Open issues

In cell 1 the modulus input arrives close to the edge that decides the swallow. `mi` of cell 1 comes through the converter of cell 1, the clock path and `q3` of cell 2, and two inverters, which takes about two input cycles. The table gives the arrival at the switch gates of `div_cml` (node `mit`) against the decision edges (the input edges that clear `q2`), at N = 31.

| corner | mi rise | mi fall |
|---|---|---|
| tt | 15 ps after a decision edge | 80 ps after |
| ss | 180 ps after | 260 ps after |
| ff | 80 ps before | 285 ps before |

These are schematic figures from a copy of `benches/div_tb.sp` that writes the waveforms (not kept).

At all three corners both edges of the window fall on the same side of a decision edge, so each window gives one swallow and N is right, which the benches confirm. The slot moves by one period between tt and ff, however, and a condition between them can put the rise and the fall on opposite sides of a decision edge. That would give N = 30 or 32 instead of 31 (and a wrong align slip at N = 32). The hold side at tt is 15 ps. N = 32 without a slip does not use `mi` in cell 1 and is not affected.

The proposed fix is a CML flip-flop in `div_cml` that samples sw = mi and p0 one input cycle after the decision edge and drives the select pairs of the `q1` multiplexer and the `q3` AND through lvt followers. The swallow then happens one period after the window, which keeps N, and the window only needs to arrive between one and three input cycles after the edge that raises `q1` (430 to 720 ps over the three corners, against 269 to 807 ps at 3.72 GHz). This costs two latches and about 0.8 mW. It has not been built.

## Design failures

### CML latches with regular-Vt pairs did not toggle

The first `div_cml` used nfet_01v8 pairs of w=2 and w=3. After the reset release every latch output collapsed to a few millivolts of differential and `o` stayed high. A regular-Vt device of 1 um per finger has a threshold near 0.75 V, so 200 uA needed about 1.1 V of gate drive and pushed the tail node down to 0.18 V, where the tail device was in triode and the hold pair had no gain. The pairs are now nfet_01v8_lvt with w=5 clock devices.

### Retime captured a cycle late at ss

With three inverters in the clock path of `retime`, the capture edge came about 130 ps after the `mo2` edge at tt. At ss the reset latency jumped by 4.8 input cycles against tt, which showed that `retime` had missed the `mo2` edge and taken the next one. The clock path now copies the clock-to-`mo` path of `div_tspc` and adds four inverters, so the capture edge tracks `mo2` over corners.

### Converter duty cycle collapsed at ss

At ss, 4.15 GHz and 0.5 V of input swing, the high time of `o` in a divide-by-3 period fell to 14% of the period instead of 33%. The followers of w=2 on 50 uA put the pair inputs near 0.6 V, and the pair tail sat at 10 to 80 mV in triode. The followers are now w=4 lvt on 25 uA and the pair is w=4 lvt, which gives 32%.

### The first cell stops at low tank swing at ss (open)

These runs were made on the DAC rework's DCO (branch dac, a 120-unit top source and the segmented DAC), not on this release's. The clock pairs of `div_cml` take the tank nodes at DC. The tank sits at 1.2 to 1.45 V, higher as I1 falls (the narrow main pair carries more of the top current), which leaves the clock pairs under about 0.15 V of drain-source voltage under the data pairs. The divider bench drives the cell at 0.8 V DC and never showed it. Runs of `benches/dco_law_tb.sp` at ss with the divider traced, one short state list a run (scripts not kept), found no feedback edge at I1 codes 0, 8 and 16 in the 3.84 GHz band (0.58 to 0.80 V of tank swing) and at codes 18 and 21 in the 3.72 GHz band (0.67 V at code 21), where the model bench's trims at ss and N = 31 land (codes 21 to 26 in the DAC rework's run). Code 24 in the 3.84 GHz band (0.88 V) ran, and at tt code 0 (0.74 V) ran.

The fix is built on branch div: the clock is coupled through 450 fF and biased at vdd/2 through 10 kohm (5 ns), and the divider bench drives the cell at 1.3 V DC and 0.6 V peak differential, where it divides by 32.00 at tt, ss and ff. In the same DCO runs the divider then ran at code 0 in the 3.84 GHz band (0.57 V) and at code 21 in the 3.72 GHz band (0.65 V), and stopped at code 0 in the 3.72 GHz band (0.42 V). It is not merged with the rework, whose merge missed the loop bench at ss (design review S-3). A first cut with 51 kohm settled in 25 ns, and in a 12 ns run from the benches' tank start its clock was still at 1.32 V. With the clock balanced at vdd/2 the solver found no operating point at ss, so the cell holds its clock unbalanced in the operating point (`.ic`), as the benches hold the tank.
