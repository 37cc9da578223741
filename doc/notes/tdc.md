# Reference buffer and vernier TDC

## Reference buffer

`ref_buf` squares the 120 MHz reference for the TDC start input and the logic clock. The pad
arrives through 50 Ω with edges of about 200 ps, and two inverters (3/6 µm, then 4/8 µm, all at
L = 0.15 µm) turn it into edges near 30 ps. The output is in phase with the input.

| port | direction | load or drive |
|---|---|---|
| in | input | gates of 3 µm NMOS and 6 µm PMOS, about 15 fF |
| out | output | TDC start inverter (1/2 µm), one bridge gate and about 5 fF of wire |
| vdd, vss | supply | |

Schematic figures from `benches/run.sh benches/ref_buf_tb.sp CORNER`. The delay is taken
between the 50% points of the pad and of the output, averaged over both edges. Rise and fall
times are 10% to 90%.

| figure | tt | ss | ff |
|---|---|---|---|
| delay (ps) | 77 | 90 | 64 |
| rise (ps) | 34 | 40 | 29 |
| fall (ps) | 25 | 32 | 21 |
| power at 120 MHz (mW) | 0.017 | 0.016 | 0.019 |

## TDC

`tdc` is a vernier line of 32 stages. The start edge runs down a line of slow non-inverting
stages (two inverters of 0.62/1.24 µm) and the stop edge down a line of fast ones (two
inverters of 1.5/3 µm). At each of the 32 taps a flip-flop clocked by the stop tap samples the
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

### Reset

The reset is derived from start alone. An inverter of L = 0.5 µm delays the start edge to form
`late`, and three inverters of L = 1 µm delay it further to form `later_b`. The reset is
asserted while `late` is low and `later_b` is low, which begins about 0.5 ns after the start
falling edge and lasts about 1.9 ns at tt. During the reset every flop is set, so the outputs
read all ones. A stop edge that falls inside the reset window, or a stop that never comes,
therefore reads 32 (full-scale late).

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

### Ports

| port | direction | load or drive |
|---|---|---|
| start | input | one 1/2 µm inverter, about 5 fF |
| stop | input | one 1/2 µm inverter, about 5 fF |
| q0 to q31 | output | 0.42/0.84 µm inverter, sized for one bridge gate (about 5 fF) |
| vdd, vss | supply | |

### Results

Schematic figures from `benches/tdc_tb.sp`. One run measures one stop delay, set by
`delay_ps`, and prints the count of ones in the last period. The sweep gives the stop pulse a
period longer by `step_ps` than the reference, so a single transient of `points` periods steps
the delay by `step_ps` each period. Delays are measured between the 50% points of start and
stop at the TDC pins. The step is the least-squares slope over the counts 1 to 31, and the
offset is the delay at which that fit reads 16.

```
benches/run.sh benches/tdc_tb.sp CORNER delay_ps=-50 step_ps=5 points=91
```

| figure | tt | ss | ff |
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

A run with `delay_ps=5500` puts the stop edge inside the reset window and reads 32 at tt, and
so does `delay_ps=4400`, which puts it between the start falling edge and the reset.

The bench drives start from `ref_buf` fed through 50 Ω with 200 ps edges, and stop from a
1/2 µm inverter fed with 50 ps edges. Every output is loaded with a 1/2 µm inverter, which
stands for one bridge gate. Mismatch and noise were not simulated.

## Failures met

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
