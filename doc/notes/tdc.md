# Reference buffer and vernier TDC

## Reference buffer

`ref_buf` squares the 120 MHz reference for the TDC start input and the logic clock, and
delays the TDC start by d·Δ/8, where d is the 3-bit dither code from the logic and Δ is the TDC
step. The pad arrives through 50 Ω with edges of about 200 ps. Four inverters at L = 0.15 µm
turn it into edges near 30 ps, and the output is in phase with the input.

| stage | devices (n/p, µm) | job |
|---|---|---|
| input | 3/6 | sharpens the pad edge |
| dither | 5/10 | drives the node `dith`, which carries the switched loads |
| restore | 3/6 | gives the output stage the same input edge at every code |
| output | 4/8 | drives the TDC start, the bridge and the wire |

Each dither load is a copy of the TDC flop's data input (a 0.42/0.84 µm inverter gate) behind
a minimum transmission gate. Bit d0 switches one load, d1 two and d2 four. The loads are the
same kind of gate that sets the vernier step, and the 5/10 µm driver is sized so that one load
adds about Δ/8 at tt, so the added delay follows Δ over the corners (see the dither results). Each
bit passes through an inverter inside the cell, and a set bit adds its loads. An idle load is
held low by a small NMOS, because a floating load gate drew about 0.15 mW of crowbar current.

| port | direction | load or drive |
|---|---|---|
| in | input | gates of 3 µm NMOS and 6 µm PMOS, about 15 fF |
| d0, d1, d2 | input | one 0.42/0.84 µm inverter gate each (d0 is the LSB) |
| out | output | TDC start inverter (1/2 µm), one bridge gate and about 5 fF of wire |
| vdd, vss | supply | |

Schematic figures from `benches/run.sh benches/ref_buf_tb.sp CORNER dither=D`. The delay is
taken between the 50% points of the pad and of the output, averaged over both edges. Rise and
fall times are 10% to 90%.

| figure | tt | ss | ff |
|---|---|---|---|
| delay at d = 0 (ps) | 130 | 158 | 107 |
| delay at d = 7 (ps) | 141 | 169 | 115 |
| rise at d = 0 and 7 (ps) | 31 | 37 and 38 | 25 and 26 |
| fall at d = 0 and 7 (ps) | 21 and 22 | 29 and 30 | 17 |
| power at 120 MHz, d = 0 and 7 (mW) | 0.037 and 0.048 | 0.035 and 0.045 | 0.040 and 0.051 |

The first cut, without the dither, had a delay of 77 ps and edges of 34 and 25 ps at tt.
The step in the TDC sweep table below was measured on that cut. The dither bench gives 13.73 ps
at ss from the tap times of the present cell, under the specification's 15 ps. The
two added stages cost about 50 ps of delay, which moves the TDC offset by the same amount and
is taken up by the loop's alignment. The restoring stage is the same as the input stage, so the
output edges are within 4 ps of the first cut.

## TDC

`tdc` is a vernier line of 38 stages. The start edge runs down a line of slow non-inverting
stages (two inverters of 0.62/1.24 µm) and the stop edge down a line of fast ones (two
inverters of 1.5/3 µm). At each of the 38 taps a flip-flop clocked by the stop tap samples the
start tap, so q_i is 1 when the start edge reached stage i before the stop edge. The step is
the difference of the two stage delays, about 65 ps and 55 ps at tt. A spare stage after each
line gives the last taps the same load as the others.

The start and stop inputs each pass through a 1/2 µm inverter and a NAND gate before the
lines. The NAND on the start side holds the start line high from the start rising edge until
after the reset (see Reset), so a stop edge that arrives after the start falling edge reads full
scale. The NAND on the stop side has its second input tied high, and a copy of the reset timer's
input gates loads the stop inverter, so both input paths see the same loads.

### Sampling flop

`tdc_flop` is a true single-phase clock (TSPC) flop of 13 transistors: an input latch that is
open while the stop tap is low, a precharged stage, an output latch and an output inverter, with
two devices for the set. It replaced a static master-slave flop of 28 transistors, which made
most of a loop run's CPU time.

The start tap drives only the gates of the input latch (0.42 µm NMOS, 0.96 µm PMOS), whose load
stays near the same whichever side of the stop edge the start edge arrives. The width of the
PMOS trims the step, because the step is the small difference of two stage delays. The stop tap
drives four minimum gates.

The set pulls the output latch node low, which reads a one. While the stop tap is high the
output latch follows the precharged node, so the set also pulls that node up. The start line is
held high through the reset, so the input latch already holds its node low at that time and the
two set devices never fight a driven node. The precharge PMOS is minimum size, so the precharged
node rises only after the clocked NMOS of the output latch is off when the stop tap falls.

Three nodes are dynamic for part of the period (the output latch node while the stop tap is low,
and the latch and precharge nodes while it is high). They hold for at most one period of 8.3 ns.

### Span

The unsaturated span is the stop delay between the first and the last threshold, 37 steps. While
the logic aligns the divider, a slip moves the feedback edge by one DCO period, so the span must
hold one DCO period at 3.72 GHz (268.8 ps) and two steps at every corner, or an edge can step over
it and every reading saturates. The step must stay under the specification's 15 ps at ss. The
step is smallest at ff, where 38 stages are the fewest that meet the span. The loop's setpoint
stays at 16 ones, so the late side of the range holds 22 steps and the early side 16.

### Reset

The logic captures the word on the reference falling edge, and its clock arrives 0.66 to
1.71 ns late through the standard-cell tree. The reset therefore begins 2 ns or more after the
start falling edge, and the set must be released 1 ns or more before the next start rising edge.
That leaves a window of 2.0 to 3.17 ns after the falling edge at every corner. A chain of
inverters spreads about 2:1 between ss and ff and does not fit it.

The delay comes from `tdc_reset_timer`. While start is high a PMOS holds the node `ramp` at vdd.
The start falling edge turns on an NMOS that discharges `ramp` through a 27 kohm resistor
(sky130_fd_pr__res_high_po_0p69, l = 51 µm) into the gate of an NMOS of 8/2 µm (about 135 fF),
which stays inverted over the whole ramp. A skewed inverter (PMOS 8 µm, NMOS 0.42/4 µm) detects
the ramp near vdd − |vtp|, which comes earlier at ss and later at ff. The kit's resistor is
18% higher at ss and 15% lower at ff than at tt, and the gate capacitor is a few per cent smaller
at ss. On a deck of the timer alone, with a first-cut resistor of res_xhigh_po (not kept), the
ramp's crossing of vdd/2 spread 1.34:1 between ss and ff, and the skewed detector brought the
timer's delay to 1.18:1. In the TDC the reset start spreads 1.26:1 (2.68 and 2.13 ns), because
the buffers and the flops after the timer add their own spread.
Its output `late` falls at the start of the reset.

`late` passes through one inverter of L = 0.5 µm and two 1/2 µm inverters to form `later_b`, and
the reset is asserted while `late` and `later_b` are both low. The reset drives the set through
two buffers to all 38 flops, which then read all ones. `later_b` passes through two more
inverters of L = 0.5 µm to form `release`, which lets the start line fall. The start line
therefore falls after the set has been released at every flop, and a stop edge that reaches the
stop pin before the release still reads 38.

A stop edge that falls between the start falling edge and the reset, inside the reset, or never
comes leaves every flop at one, so the word reads 38 (full-scale late). A stop edge after the
release and before the next start rising edge reads a partial code, and that interval is lost
from the early side of the range.

No bias is needed, so the ports are unchanged.

### Ports

| port | direction | load or drive |
|---|---|---|
| start | input | one 1/2 µm inverter, about 5 fF |
| stop | input | one 1/2 µm inverter, about 5 fF |
| q0 to q37 | output | 0.42/0.84 µm inverter, sized for one bridge gate (about 5 fF) |
| vdd, vss | supply | |

### Results

Schematic figures from `benches/tdc_tb.sp`. The bench drives start from `ref_buf` fed through
50 Ω with 200 ps edges, and stop from a CMOS NOR fed with 50 ps edges. Every output is loaded
with a 1/2 µm inverter, which stands for one bridge gate. Mismatch and noise were not
simulated.

One run measures one stop delay, set by `delay_ps`, and prints the count of ones at the end of
each period. The sweep gives the stop pulse a period longer by `step_ps` than the reference, so
a single transient of `points` periods steps the delay by `step_ps` each period. Delays are
measured between the 50% points of start and stop at the TDC pins. The step is the
least-squares slope over the counts 1 to 37, the offset is the delay at which that fit reads 16,
and the span is 37 steps.

The timing figures are taken in the first full period, after the first reset. `reset_start_ns`
is the time from the start falling edge to the first change of the word, `rearm_margin_ns` the
time from the release of the set at the flops to the next start rising edge, and
`word_settle_ns` the time from the start rising edge to the last change of the word before the
falling edge. `missing=M` holds the stop low over the whole pulse of period M, and the bench
prints the ones of periods M − 1, M and M + 1. `stop_in_reset` is 1 when the stop pin edge falls
between the rise of the set and its release.

Lock runs on commit a8287d4, at a delay that reads 16 ones:

```
benches/run.sh benches/tdc_tb.sp tt delay_ps=123 points=4 missing=2
benches/run.sh benches/tdc_tb.sp ss delay_ps=191 points=4 missing=2
benches/run.sh benches/tdc_tb.sp ff delay_ps=93 points=4 missing=2
```

| figure (schematic, lock runs) | tt | ss | ff | limit |
|---|---|---|---|---|
| `reset_start_ns` | 2.55 | 2.68 | 2.13 | 2.0 or more |
| `rearm_margin_ns` | 1.40 | 1.22 | 1.85 | 1.0 or more |
| set pulse width (ns) | 0.27 | 0.34 | 0.21 | |
| `word_settle_ns` | 2.49 | 3.20 | 1.99 | |
| word valid, settling to reset, start high for half a period (ns) | 4.22 | 3.64 | 4.31 | |
| ones before, without and after the missing stop | 16, 38, 16 | 16, 38, 16 | 16, 38, 16 | 16, 38, 16 |

Stop edges placed late, on the same commit, each read 38 at every corner:

| stop pin edge | `delay_ps` at tt, ss, ff | ones |
|---|---|---|
| 1 ns after the start falling edge | 5216, 5242, 5196 | 38, 38, 38 |
| 50 ps after the set rises (`stop_in_reset` = 1) | 6766, 6892, 6346 | 38, 38, 38 |
| 20 ps before the set is released (`stop_in_reset` = 1) | 6966, 7162, 6486 | 38, 38, 38 |

The last row was run on commit 4f79ac8, whose cells are the same.

The step comes from the model bench's sweep of seven delays 41 ps apart, on commit a8287d4:

```
benches/run.sh benches/tdc_tb.sp CORNER delay_ps=20 step_ps=41 points=7
```

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| step (ps) | 9.57 | 12.90 | 8.20 |
| offset at count 16 (ps) | 79.1 | 110.1 | 68.4 |
| span, 37 steps (ps) | 354.0 | 477.3 | 303.4 |
| one period at 3.72 GHz and two steps (ps) | 287.9 | 294.6 | 285.2 |
| monotonic | yes | yes | yes |
| power at 120 MHz over the sweep (mW) | 0.74 | 0.71 | 0.79 |

A finer sweep at ff (`delay_ps=-45 step_ps=16 points=21`, commit a8287d4) reads counts 0 to 38,
a step of 8.02 ps, a span of 296.8 ps against 284.8 ps, and a monotonic code. The step stays
under 15 ps at ss and the span holds one period and two steps at every corner.

The offset fell by 67 to 135 ps from that of the master-slave flop (174.6, 244.9 and
135.0 ps in the same sweep), because the TSPC flop samples sooner after its clock. The loop
aligns the feedback edge to the offset, so only the lock phase moves.

CPU time of the same sweep (user and system seconds of ngspice, one thread), with the
master-slave flop on commit 51a601d and with the TSPC flop on commit a8287d4:

| run | tt | ss | ff |
|---|---|---|---|
| master-slave flop, the six runs side by side (s) | 166.4 | 144.0 | 185.2 |
| TSPC flop, the six runs side by side (s) | 86.7 | 72.7 | 85.5 |
| master-slave flop, run alone per corner (s) | 213.4 | 198.8 | 232.9 |
| TSPC flop, run alone per corner (s) | 52.9 | 51.3 | 55.8 |

The machine is shared, so a run's CPU time moves with the load. The first two rows were run at
the same time on the same pool of three slots and are the fair comparison, about half the CPU
time at every corner. The last two rows come from runs at different times. The TSPC line has
38 × 13 transistors of flops in place of 38 × 28, and with the lines and the reset about 850
transistors in place of about 1400. The sweep's step and span on the master-slave flop were 9.53,
12.42 and 7.84 ps and 352.8, 459.7 and 290.1 ps at tt, ss and ff.

### Dither

In lock an undithered TDC is a dead zone of one step. The logic therefore sets a new 3-bit code
d on every reference falling edge, `ref_buf` delays the next start edge by about d·Δ/8, and the
decode adds d/8 back. Every threshold of the TDC then appears at eight positions an eighth of a
step apart. A span short of one step leaves a gap with no threshold, which acts as a smaller
dead zone, and the widest such gap must stay under a quarter step at every corner.

`benches/tdc_dither_tb.sp` runs the TDC behind `ref_buf` once at each code d and records the
times at which the start edge reaches every start tap and the stop edge every stop tap. Flop k
samples start tap k+1 on stop tap k+1, so its threshold in stop delay is the difference of the
two arrival times, up to a constant that the flop adds to every threshold alike. For every one
of the 304 thresholds of the eight codes that lies between codes 1 and 36, the bench finds the
next threshold above it, and it prints the widest such gap as a share of the mean step at
d = 0. The span is the mean shift at d = 7
times 8/7, so a span of 1.0 places the eight copies exactly an eighth of a step apart.

```
benches/run.sh benches/tdc_dither_tb.sp CORNER
```

Schematic figures of the 38-stage line with the TSPC flop, on commit 4f79ac8 at tt and ff and
on commit a8287d4 at ss (the same cells):

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| mean step from the tap times (ps) | 9.57 | 12.99 | 7.65 |
| `dither_gap_steps` | 0.174 | 0.147 | 0.192 |
| `dither_span_steps` | 1.32 | 1.13 | 1.39 |
| smallest and largest shift of one code (steps) | 0.161 and 0.168 | 0.139 and 0.142 | 0.167 and 0.183 |
| CPU time (s) | 233 | 262 | 273 |

The widest gap stays under a quarter step at every corner. The span is above one at every corner,
so the copies of one threshold overlap the next threshold slightly instead of leaving a gap
before it. The widest gap is then set by the code step of 0.14 to 0.18 step and by the TDC's own
code widths, not by the span. The span moves from 1.13 at ss to 1.39 at ff because Δ grows
faster towards ss than the delay of a switched gate load. The gap would reach a quarter step at
a span near 0.86 or, on the other side, near 2. With the master-slave flop the bench read a gap
of 0.188 and a span of 1.33 at ff, and took 16 minutes there.

The mean step from the tap times is 7% below the step of the count sweep at ff and within 1% of
it at tt and ss. The gap and the span are ratios of times from the same run, so they do not depend on which of the two
steps is used.

## Failures met

### Span shorter than a DCO period

The first line had 32 stages. At ff its span was 31 steps of 7.84 ps (243 ps), 17 to 26 ps
short of the DCO period at 3.84 and 3.72 GHz, so a feedback edge could fall in a gap where every
reading saturated, and a slip of one period could step over the span on every try. In the logic
bench's sweep of 512 cold starts on the ff fit, 5 ended in calfail while slipping. The line now
has 38 stages and spans 290 ps at ff by the model bench's step (see Span and Results). Every one
of the 512 starts of the same sweep then locks, and so does every start of the model bench's
512-start sweep at ff (model).

### Reset ending after the next start edge

The first reset timing used three inverters of L = 1 µm for the 0.5 ns delay and seven for the
width. In `tdc_tb.sp` at tt the reset began 1.9 ns after the start falling edge and ended 1.5 ns
after the next start rising edge, so it erased the next measurement. One inverter of L = 1 µm
is already about 0.5 ns, so the delay now uses a single inverter of L = 0.5 µm and the width
three of L = 1 µm.

### Start stage delay that depended on the code

With the start tap wired straight to the master transmission gate, `tdc_tb.sp` at tt read 6 at
a stop delay of 160 ps. The start stages took 76 to 87 ps before the stop edge overtook the
start edge and 62 ps after, because the open master adds the latch node to the tap load until
the flop samples. The data input now passes through a minimum inverter, the same as the clock
input, and the start stage delay is uniform along the line.

### Idle dither loads drew crowbar current

In the first dither stage an idle load was simply cut off by its transmission gate, so its gate
floated. `ref_buf_tb.sp` at tt read 0.18 mW at d = 0 against 0.047 mW at d = 7, because the
floating gates settled near mid-rail and the load inverters conducted. A minimum NMOS now holds
an idle load low, and the buffer draws 0.037 mW at d = 0.

### Dither bench that never applied the code

The first `tdc_dither_tb.sp` set the code and then called `reset` before each transient. The
reset reloads the circuit and undoes the change, so every run had d = 0 and the bench printed a
span of 0 and a gap of one step. The code is now set after the previous run with no reset.

### Resistor model that ran away at tt

The first timer used sky130_fd_pr__res_xhigh_po_0p69. In `tdc_tb.sp` at tt the operating point
put `ramp` at −170 V and the TDC drew 4.6 mA, because the model's voltage term turns its
resistance negative at large voltages and the solver found that state. The timer now uses
sky130_fd_pr__res_high_po_0p69, whose model has no voltage term.

### Reset too long for the window

With three inverters of L = 0.5 µm for the width, the set was high for 0.51 to 0.87 ns, and at
ss the margin before the next rising edge was 0.57 ns (`tdc_tb.sp` on the first timer). The
width chain now has one inverter of L = 0.5 µm and two 1/2 µm inverters, and the set is high for
0.21 to 0.34 ns.

### Reset start under 2 ns at ff

With a 22 kohm resistor (l = 42 µm) the reset began 1.92 ns after the start falling edge at ff.
The resistor was lengthened to 51 µm, which moved every corner about 0.2 ns later and left
1.22 ns of margin at ss.

### Stop edge at the end of the reset read a partial code

With the start line released by `later_b` itself, stop edges placed in the last part of the
reset read 9, 15 and 8 ones at tt, ss and ff (`tdc_tb.sp` with `delay_ps` 6890, 7105 and 6400).
`later_b` rises before the set is released at the flops, so the start line fell while a stop
edge could still clock them. Two inverters of L = 0.5 µm now delay the release, and a stop edge
20 ps before the set is released reads 38 at every corner.

### Short span with the first TSPC sizing

With a 0.84 µm PMOS at the data input, like the old buffer, the TSPC flop's four clock gates
slowed the stop stages more than the data gates slowed the start stages. The model bench's sweep
read a step of 7.14 ps at ff and a span of 264 ps against 284.8 ps. The PMOS was widened to
0.96 µm (1.0, 1.2 and 1.4 µm gave 8.44, 9.81 and 10.73 ps at ff), which gives 8.20 ps at ff and
12.90 ps at ss.

### Dither bench that ended before the last taps

With the TSPC flop the start edge reaches taps 37 and 38 at ss after 7.83 ns, where the dither
bench's run ended, and the bench failed at ss. The run now lasts one period.

### Crossings of the corners (open)

The lock run was repeated at two crossings on commit f5f0d3d (`TEMP=-40` at ss, and
`VDD=1.71 TEMP=125` at ff, `tdc_tb.sp` with `points=4 missing=2`). Both fail.

| crossing | figure | limit |
|---|---|---|
| ss, 1.71 V, −40 °C | set released 0.06 ns after the next rising edge, every period reads 38 | 1.0 ns or more before it |
| ff, 1.71 V, 125 °C | the word changes 1.36 ns after the falling edge and 0.55 ns before it | valid from settling to 2.0 ns after it |

The timer's detector trips near vdd − |vtp|, and |vtp| grows at −40 °C and falls at 125 °C.
At the three corners that follows the process and takes back the resistor's spread, but at the
crossings it adds to it. A detector at vdd/2 (a 0.42/0.84 µm inverter, l = 44 µm) read a reset
start of 2.65, 2.94 and 2.29 ns at tt, ss and ff with a margin of only 0.95 ns at ss, and 3.50 ns
with a margin of 0.40 ns at ss and −40 °C, so it does not close the crossing either. A timer whose
spread does not follow temperature, such as a ramp fed from the bias block's current, is the
next step.

At ff and 125 °C the TSPC flop's dynamic nodes also leak within the period, which is the change
before the falling edge. A copy with two weak keepers on the precharged node and two on the
output latch node (17 transistors, l = 1 µm keepers, not kept) held the word from 2.60 ns after
the rising edge there, until the early reset began 1.59 ns after the falling edge. It read a step
of 14.17 ps at ss and 8.06 ps at ff in the model bench's sweep and moved the count at the lock
delays by five to six, so it needs its own trim before it replaces the 13-transistor flop.

### Dither step larger than an eighth of a step (open)

The dither loads of `ref_buf` were sized for the 32-stage line. With the 38-stage line the
buffer's step is 1.61, 1.86 and 1.35 ps a code at tt, ss and ff, 0.169, 0.150 and 0.172 of a
TDC step (loop bench in the CI run of d470446, schematic), while the logic adds back 1/8 of a
step a code. A reading then carries up to 0.31 step of error that follows the dither sequence.
The loop bench reads the phase at the reference pin and gives the model the measured step, so
the agreement figure sees the same error. The fix is a dither stage sized for 1/8 of the
38-stage step at every corner (design review E-5). With the TSPC flop the dither bench reads one
code's shift as 0.14 to 0.18 step, so the error remains.
