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

The flip-flop is a static master-slave flop with a set. Its data and clock inputs each pass
through a minimum inverter, so both lines carry the same gate load at every tap. Without the
data inverter the transparent master loads the start tap until the stop edge arrives, and the
start stage delay then depends on the code.

The start and stop inputs each pass through a 1/2 µm inverter and a NAND gate before the
lines. The NAND on the start side holds the start line high until the reset ends, so a stop edge
that arrives after the start falling edge but before the reset still reads full scale. The NAND
on the stop side has its second input tied high, and a copy of the reset chain's first gate
loads the stop inverter, so both input paths see the same loads.

### Span

The unsaturated span is the stop delay between the first and the last threshold, 37 steps. While
the logic aligns the divider, a slip moves the feedback edge by one DCO period, so the span must
hold one DCO period at 3.72 GHz (268.8 ps) and two steps at every corner, or an edge can step over
it and every reading saturates. The step must stay under the specification's 15 ps at ss. The
step is smallest at ff, where 38 stages are the fewest that meet the span (37 stages give
36 steps of 7.84 ps, 282 ps, against 284.5 ps). The loop's setpoint stays at 16 ones, so the six
added stages lengthen the late side of the range to 22 steps and the early side keeps 16.

### Reset

The reset is derived from start alone. An inverter of L = 0.5 µm delays the start edge to form
`late`, and three inverters of L = 1 µm delay it further to form `later_b`. The reset is
asserted while `late` is low and `later_b` is low, which begins about 0.5 ns after the start
falling edge and lasts about 1.9 ns at tt. During the reset every flop is set, so the outputs
read all ones. A stop edge that falls inside the reset window, or a stop that never comes,
therefore reads 38 (full-scale late).

The code is valid from the settling of the last flop until the reset begins. The logic samples
it on the reference falling edge.

| timing (schematic, `tdc_tb.sp` with `delay_ps=160`) | tt | ss | ff |
|---|---|---|---|
| last output settled, after the start rising edge (ns) | 2.27 | 2.88 | 1.86 |
| reset begins, after the start falling edge (ps) | 476 | 657 | 355 |
| reset ends, before the next start rising edge (ps) | 1790 | 990 | 2410 |

With `delay_ps=160` the stop edge reaches the pins 160, 149 and 171 ps after start at tt, ss
and ff. The last flop settles when the stop edge reaches it, so the settling time grows one for
one with the stop delay. Extrapolated from the ss run, the last output settles near 3.0 ns at
the count-16 delay of 257 ps and near 3.2 ns at the late end of the range. At ss the code is
therefore valid up to 0.2 ns later than 3 ns after the start edge, which still leaves about
1 ns before the falling-edge capture.

The figures above are from the 32-stage line. On the 38-stage line the sweeps below read the
reset beginning 492, 679 and 369 ps after the start falling edge at tt, ss and ff and ending
1773, 963 and 2391 ps before the next start rising edge. With the six added stop stages the last
output at ss settles 3.61 ns after the start rising edge at a pin delay of 460 ps (count 31,
`benches/run.sh benches/tdc_tb.sp ss delay_ps=540`). The late end of the range, near 535 ps,
adds about 75 ps, so the code is valid by about 3.7 ns, which leaves about 0.45 ns before the
falling-edge capture.

### Ports

| port | direction | load or drive |
|---|---|---|
| start | input | one 1/2 µm inverter, about 5 fF |
| stop | input | one 1/2 µm inverter, about 5 fF |
| q0 to q37 | output | 0.42/0.84 µm inverter, sized for one bridge gate (about 5 fF) |
| vdd, vss | supply | |

### Results

Schematic figures from `benches/tdc_tb.sp`. One run measures one stop delay, set by
`delay_ps`, and prints the count of ones in the last period. The sweep gives the stop pulse a
period longer by `step_ps` than the reference, so a single transient of `points` periods steps
the delay by `step_ps` each period. Delays are measured between the 50% points of start and
stop at the TDC pins. The step is the least-squares slope over the counts 1 to 37, the
offset is the delay at which that fit reads 16, and the span is 37 steps.

The 38-stage line was swept over its whole range at 11 delays at each corner:

```
benches/run.sh benches/tdc_tb.sp tt delay_ps=-10 step_ps=46 points=11
benches/run.sh benches/tdc_tb.sp ss delay_ps=30 step_ps=62 points=11
benches/run.sh benches/tdc_tb.sp ff delay_ps=-10 step_ps=37 points=11
```

| figure (38 stages, schematic) | tt | ss | ff |
|---|---|---|---|
| step (ps) | 9.91 | 13.02 | 7.99 |
| offset at count 16 (ps) | 174.3 | 254.9 | 134.7 |
| span, 37 steps (ps) | 366.6 | 481.7 | 295.6 |
| one period at 3.72 GHz and two steps (ps) | 288.6 | 294.8 | 284.8 |
| counts at the first and last delay | 0 and 38 | 0 and 38 | 0 and 38 |
| monotonic | yes | yes | yes |
| power at 120 MHz (mW) | 0.94 | 0.87 | 1.00 |

The span meets one period at 3.72 GHz and two steps at every corner, and the step stays under
15 ps at ss. The model bench's own sweep at ff (seven delays from 20 ps, 41 ps apart) reads the
step 1.9% lower, 7.84 ps, which gives a span of 290.1 ps against 284.5 ps. The DNL was not measured on the 38-stage line. A 5 ps sweep over its whole range at ss was
stopped unfinished after 66 minutes. The power over each sweep is 0.11 to 0.19 mW above that of the 32-stage sweeps below,
which covered fewer late codes and had six stages and flops fewer.

The figures below are from the first cut, a line of 32 stages of the same design:

```
benches/run.sh benches/tdc_tb.sp CORNER delay_ps=-50 step_ps=5 points=91
```

| figure (32 stages, schematic) | tt | ss | ff |
|---|---|---|---|
| step (ps) | 9.72 | 13.24 | 7.90 |
| offset at count 16 (ps) | 174 | 257 | 133 |
| monotonic | yes | yes | yes |
| largest DNL (LSB) | 0.54 | 0.24 | 0.90 |
| power at 120 MHz (mW) | 0.78 | 0.76 | 0.81 |

A sweep step of 5 ps measures every code width as 5, 10 or 15 ps, so the DNL figures carry a
quantization of about 0.5 LSB at tt and 0.6 LSB at ff. The ff figure of 0.90 is one code
that took three sweep points. At ss the sweep ends at a count of 26, because full scale is
near 470 ps there, and the DNL covers codes 1 to 25 only.

On the 32-stage line a run with `delay_ps=5500` put the stop edge inside the reset window and
read 32 (full scale) at tt, and so did `delay_ps=4400`, which put it between the start falling
edge and the reset. These two runs were not repeated on the 38-stage line.

The bench drives start from `ref_buf` fed through 50 Ω with 200 ps edges, and stop from a
1/2 µm inverter fed with 50 ps edges. Every output is loaded with a 1/2 µm inverter, which
stands for one bridge gate. Mismatch and noise were not simulated.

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
of the 256 thresholds of the eight codes that lies between codes 1 and 30, the bench finds the
next threshold above it, and it prints the widest such gap as a share of the mean step at
d = 0. The span is the mean shift at d = 7
times 8/7, so a span of 1.0 places the eight copies exactly an eighth of a step apart.

```
benches/run.sh benches/tdc_dither_tb.sp CORNER
```

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| mean step from the tap times (ps) | 10.19 | 13.73 | 8.09 |
| `dither_gap_steps` | 0.169 | 0.143 | 0.189 |
| `dither_span_steps` | 1.27 | 1.09 | 1.33 |
| smallest and largest shift of one code (steps) | 0.157 and 0.161 | 0.134 and 0.138 | 0.159 and 0.173 |

The span is above one at every corner, so the copies of one threshold overlap the next
threshold slightly instead of leaving a gap before it. The widest gap is then set by the code
step of 0.13 to 0.17 step and by the TDC's own code widths, not by the span. The span moves from
1.09 at ss to 1.33 at ff because Δ grows faster towards ss than the delay of a switched gate
load. The gap would reach a quarter step at a span near
0.86 or, on the other side, near 2.

The table is from the 32-stage line. On the 38-stage line the bench, whose gap now covers the
thresholds between codes 1 and 36, was run at ff only (16 minutes). It reads a mean step of
8.12 ps, `dither_gap_steps` 0.188, `dither_span_steps` 1.33 and one code's shift of 0.159 to
0.173 step, so the widest gap stays under a quarter step there. The bench was not run again at
tt and ss.

The mean step from the tap times is 5% above the step of the count sweep at tt. The gap and
the span are ratios of times from the same run, so they do not depend on which of the two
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

### Dither step larger than an eighth of a step (open)

The dither loads of `ref_buf` were sized for the 32-stage line. With the 38-stage line the
buffer's step is 1.61, 1.86 and 1.35 ps a code at tt, ss and ff, 0.169, 0.150 and 0.172 of a
TDC step (loop bench in the CI run of d470446, schematic), while the logic adds back 1/8 of a
step a code. A reading then carries up to 0.31 step of error that follows the dither sequence.
The loop bench reads the phase at the reference pin and gives the model the measured step, so
the agreement figure sees the same error. The fix is a dither stage sized for 1/8 of the
38-stage step at every corner (design review E-5).
