# Closing the loop

The loop was closed in three steps. First the C++ model ran around the Verilated controller
with the plan's block figures, and locked at N = 31 and 32 with the self-test count exact.
Then the model was fitted at tt to short block runs (`benches/dco_freq_tb.sp` at two fine
codes, `benches/tdc_tb.sp` at two delays), and the fitted model gave the lock code that the
transistor run starts from. Last the whole IP ran in ngspice from `top/adpll.sp`, with every
analog block as transistors and the controller in d_cosim through Icarus.

The plan asked for the blocks to be swapped onto transistors one at a time, each with its own
lock transient. That was not done. There is no behavioural version of each block in ngspice,
so every transistor block entered the loop in the same run.

## Run time

The whole IP has about 2,500 MOSFETs, of which the TDC holds about 1,200, and ngspice solves
about 11,900 equations. On one thread a time point costs about 100 ms with the default sparse
solver and about 64 ms with KLU (two reference periods at tt, 3,435 time points, 345 s and
219 s). The time step stays near its 5 ps limit, so a reference period is about 1,700 time
points, or about 110 s with KLU. A 3 µs settle would take about 11 hours, which is why the
loop bench uses the two-run form and why `make loop-full` is kept out of CI.

## The loop bench at tt

Figures of `benches/loop.sh` at tt under `signoff run` in CI. The settling run is the model
fitted at tt, and the transistor run is the whole IP on the schematic.

| figure | N = 31 | N = 32 |
|---|---|---|
| fitted Kdco at the preset (kHz a code) | 10.27 | 9.26 |
| fitted fine lock code | 505 | 460 |
| fitted TDC step (ps) | 9.41 | 9.41 |
| settling run locked, lock after (µs) | 1, 1.75 | 1, 1.75 |
| settling run, phase step settled after (µs) | 0.22 | 0.27 |
| transistor run, first feedback edge after the reference (ps) | 286 | −194, one slip to 86 |
| transistor run, jump at the 10-step phase step (ps) | −94 | −90 |
| transistor run, recovery against the trend after 6 periods (ps) | 57 | 18 |
| transistor run, self-test count for W = 8 (expected) | 120 (120) | 128 (128) |
| transistor run, supply power (mW) | 25.1 | 25.4 |
| transistor run, time points and CPU time (s) | 28,672, 1,635 | 28,650, 1,652 |
| time per point (ms) | 57.0 | 57.6 |

Both transistor runs start in acquisition, at four times the loop gains, and the first edge
lands 8 to 12 TDC steps from the centre. The fine code is therefore at its rail when the step
comes, and the phase is still moving by about 10 ps a period. The step is judged against
that trend, carried on period by period (`measure correction`). The first version of that
measurement compared the last sample with the first after the step, and it read the N = 31
run as uncorrected because the edge was still drifting the other way when the step came.

The power excludes the logic, which runs in d_cosim.


## Failures met

### The model started from its own presets

The first settling run of the fitted model never locked and ended in calfail. The Verilated
controller carries its default presets (coarse 256), while the fit was made at coarse 298, so
the model's DCO ran 58 MHz low and the align slip never found the TDC's range. The loop bench
now writes the fitted codes through the register port under hold before the sequence starts.

### The first transistor run was far too slow

The first transistor run of 26 reference periods took over an hour on one thread. The time per
point was ten times the plan's estimate, because the plan counted devices but not the kit's
internal nodes. KLU, a bias wait of one period (a new preset) and a run of 16 periods bring it
to about half an hour (57 to 60 ms a point, 17 periods).

### Only the bench's own cell came from sign-off

The first CI run of the loop bench failed with an unknown subcircuit `iref`. Under sign-off,
`$SIGNOFF_NETLIST` holds only the cell that the bench names (`dco_fine`, extracted once it is
drawn), not all twelve. `benches/run.sh` now takes that cell from sign-off and every other cell
from `cells/`.
