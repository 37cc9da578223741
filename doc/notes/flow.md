# Flow

`adpll_ctrl` is placed and routed by the stock OpenROAD flow for sky130hd (`$FLOW_HOME`), from the RTL in `rtl/` to a routed and extracted layout. `flow/run.sh` runs the flow's own Makefile with `flow/config.mk` into `build/flow/` with two threads, and holds two slots of the simulator pool (`benches/pool.sh`) for the whole run, so that the flow counts against the cores like two simulators. `benches/flow.sh` is the flow bench (`make flow`). It is not in the sign-off configuration, because a run takes over an hour against the 30 minutes that CI gives it, and the rows `flow_setup`, `flow_hold` and `flow_route` stand in `signoff/pending` with the figures of the runs below. It empties `build/flow/`, runs the flow from synthesis to the final report, and times the routed layout with `flow/report.tcl`. It prints `setup_slack_ns` and `hold_slack_ns` (the worst of the slow and fast corners), `route_violations` after detailed routing, the slack at each corner, the hold slack of the TDC word, power, cells and area, and its own CPU and wall time. A failed step, a missing report or an unread figure makes it exit non-zero.

## Settings

| setting | value | reason |
|---|---|---|
| front end | `read_slang` of `rtl/adpll_*.sv` without the two cosim wrappers, top `adpll_ctrl` at its default parameters | the wrappers exist for ngspice's d_cosim |
| SYNTH_ARGS | `-noabc` | the generic ABC pass of Yosys `synth` did not finish on the 48-bit filter products |
| period in the SDC | `set clk_period 8.333` | the flow's Makefile reads ABC's delay target from a variable of this name or a literal `-period` (see the design failure below) |
| ADDER_MAP_FILE | empty | the platform's full-adder mapping (`extract_fa` and `cells_adders_hd.v`) is left out, and ABC builds the adders |
| CORE_UTILIZATION, CORE_ASPECT_RATIO | 40%, 1 | room for repair buffers and routing |
| CORE_MARGIN | 4 µm | the edge pins kept clear of the power straps (see the routing failure below) |
| PLACE_DENSITY | 0.60 | the platform's value |
| CORNERS | slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) | the sign-off corners of sky130hd, with synthesis mapped at tt |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | repair aims past zero |
| TNS_END_PERCENT, SKIP_LAST_GASP | 0, 1 | setup repair works on the worst endpoint alone while the filter path is several periods long |
| NUM_CORES | 2 | machine share, and two pool slots |

The stock clock tree repair is kept, and no POST_CTS_TCL is used. The port delays count from the `clk_ref` pin and not from the mean arrival of the tree, because the TDC start and the logic clock are one net (`refb`), so the SDC need not be read again once the tree is built. `flow/report.tcl` reads the routed database, the flow's own extraction (`6_final.spef`) and the committed SDC at the slow, fast and typical corners in one session. The typical corner is printed for reference only.

## Clocks and constraints

All figures are in ns. Every register of the reference domain is clocked on the falling edge of `clk_ref`, so a path from an input to a register, or from a register to an output, has half a period.

| item | constraint | basis |
|---|---|---|
| `clk_ref` | period 8.333 (120 MHz) | reference |
| `fb` | period 3.5, high for 0.45 | 16 cycles of the fastest DCO (4.47 GHz at ff), an N = 31 release shortened by 15, and a pulse of one first-cell period |
| uncertainty | 0.2 setup, 0.05 hold | both clocks |
| derate | 0.95 early, 1.05 late | cells and nets |
| `tdc_q` | valid 3.7 after the rising edge, held until 2.0 after the falling edge | the TDC's last stage settled at ss, and the start of the TDC reset, which the TDC being redesigned places 2.0 or more after the falling edge at every corner |
| `count` | input delay 2.0 | the count is read a period after the gate closes |
| `coarse`, `fine`, `fine_groups`, `i1`, `p`, `ext`, `div_rst`, `cnt_en`, `cnt_clr`, `dither` | output delay 2.0 before the rising edge | every code must reach its block a quarter period before the next TDC start |
| `addr`, `wdata`, `we` | input delay 0.5 to 2.5 | register port |
| `rdata`, `lock`, `lol`, `calfail` | output delay 2.5 | register port and status pins |
| `rst_n` | at most 4.17 to the reset synchroniser, no hold check | asynchronous assertion, release through `adpll_reset_sync` |
| from `loop_filter.kp_held`, `ki_held`, `curvature_held`, `distance` and `schedule` | multicycle, 4 periods for setup and 3 for hold | these change only at the filter's refresh, every fourth period, and every register that reads them through the gain products takes them only at the next refresh |
| `clk_ref` to `fb` | at most 3.5 without clock latency, no hold check | `toggle` into `seen[1:0]`, `taken` into `taken_sync[1:0]`, and the reset release, which comes while `div_rst` holds the divider still |
| `fb` to `clk_ref` | at most 8.333 without clock latency, no hold check | `starved` into `starved_sync[1:0]`, and the direct path of `starved` to `lol` and `lock` |
| drive and load | `sky130_fd_sc_hd__inv_2` on every input, 20 fF on every output | the analog blocks sit beside the logic, and each input of a block is one inverter |

No false path covers a synchronous path, and `check_setup` finds no unconstrained endpoint, clock-less register or port without a delay.

The flow flattens the design, and a register keeps its RTL name with the module's instance name in front and the Yosys cell type behind. In the timer, bit 16 of the schedule register of `adpll_loop_filter` is `loop_filter.schedule[16]$_DFF_NN1_` (set at reset) and bit 3 is `loop_filter.schedule[3]$_DFF_NN0_`. The database itself stores the brackets escaped (`loop_filter.schedule\[16\]$_DFF_NN1_`). An SDC names them in braces, so that Tcl substitutes neither the brackets nor the dollar sign, for example `[get_pins {loop_filter.schedule[*]$_DFF_*/D}]`, which matches the 18 schedule bits. The clock pin of these negative-edge flops is `CLK_N`. The other registers of the filter are `loop_filter.integ[0]` to `[22]`, `loop_filter.fine[0]` to `[7]` and `loop_filter.fine_groups[4]` to `[18]`, each with its `$_DFF_` suffix (bits 0 to 3 of `fine_groups` are constant and removed).

## Results

### Routed run of commit 10a141e

`make flow` (`bash benches/flow.sh`) on commit 10a141e ran the whole flow for the first time to
a routed and extracted layout. It ran beside a CI run, both in the simulator pool. Detailed
routing ended its first pass with no violation after 11 iterations (17,323 at the first), and
its pass after the last repair went from 310 to none in 6 more.

| figure (10a141e, routed, flow's SPEF) | slow | fast | typical, for reference |
|---|---|---|---|
| worst setup slack (ns) | −14.324 | −0.433 | −3.555 |
| worst hold slack (ns) | 0.156 | 0.082 | 0.170 |
| hold slack of the `tdc_q` bits (ns) | 0.156 | 1.245 | |
| violations after detailed routing | 0 | | |
| unconstrained endpoints | 0 | | |
| logic cells (without taps, fill and decaps), cell area (µm²) | 32,676, 236,272 | | |
| core area (µm²) | 471,062 | | |
| power with OpenSTA's default activity (mW) | 417.5 | 598.1 | 523.1 |
| bench CPU and wall time (s) | 6,150, 3,466 | | |

Hold and routing are met: the TDC word's hold has 0.156 ns at slow, with the SDC's minimum
input delay of 2.0 ns after the falling edge. Setup at slow stays 14.3 ns short, for the reasons
below. Its steps took 1.7 minutes for synthesis, 3.6 for placement, 3.1 for clock tree
synthesis, 8.4 for global routing and 38.5 for detailed routing. The power figures take
OpenSTA's default activity on every input and are not figures of the part.

### First stage ending at the picked table entries

The first stage of the filter now ends at the table entries that the error's two one-hot digits
pick, registered for both gains, with the dither's term split at the rounding point. The second
stage finds each rounding's carry from the entries' low bits beside its sum, so the integrator
and the code are the same as before one for one (the logic bench's comparison with the one-stage
filter: 12,540 periods, none differing). The gain measurement forms each weight times the error
as a 5 by 9 bit product instead of a 20 by 20 one, and the SDC holds the period in
`clk_period`, so that the flow's ABC gets its delay target.

`make flow-placed` runs the flow to placement (`flow/run.sh place`) and times `3_place.odb` at
the slow corner with placement-estimated wires, no clock tree and ideal clocks
(`flow/placed.tcl`). It prints the worst setup slack and the worst path into each register
family that fails. The base is main's RTL of commit 77f1fb6 with the same SDC and target.

| figure (after placement, slow corner) | main's RTL, same SDC | commit 969b87b |
|---|---|---|
| worst setup slack (ns) | −16.44 | −16.05 |
| failing register families | 72 | 71 |
| first stage, from the TDC capture to its registers | −15.80 (`integral_step`), −15.43 (`proportional_step`) | −0.02 (`proportional_low_q`) |
| second stage alone, from the entry registers to `fine`, `fine_groups` and `integ` | | −14.43 |
| `loop_filter.fine`, `fine_groups`, `integ` | −15.24, −15.75, −13.38 | −14.17, −14.43, −12.10 |
| `gain_measure.measured` from the TDC capture | −16.44 | −13.92 |
| sequencer state from `gain_measure.measured` through the referral | −15.60 | −15.23 |
| `loop_filter.integral_dither`, `proportional_dither` from the dither source | −14.20, −14.13 | −13.51, −13.64 |
| `trim.trial`, `sequencer.band_live` (division) | −14.70, −11.30 | −14.03, −10.60 |

The worst paths into `fine` and `fine_groups` now start at the entry registers: the second
stage's carries, sum, clamp, step mux and group decode take 14.4 ns more than a period. The
path from the TDC capture through the gain measurement's ramp and the held code's correction,
which acts in the period of its reading, ends in `integ` 12.1 ns late. The
calibration's paths (the gain reading through the referral into the sequencer's state, the
refine move, the trim's comparison and the band division) each hold two to four adds in one
period, and they are the worst of the design. The first stage misses the slow corner by 0.02 ns,
against 15.8 ns before. The flow's synthesis moves from one RTL to the next: on commit 8631442,
which differs from 969b87b only in how two carries are written, the worst slack was −16.42 ns.

At the slow corner a period holds about 16 standard cells. `bash flow/budget/run.sh` maps the
leanest second stage that the filter's direct form allows (the integrator plus one operand, both
registered, the two clamps, the rounding, the step mux and the group decode, in
`flow/budget/lean_stage.sv`) as the flow's synthesis does, and times it alone at the slow corner
with ideal wires: slack +0.26 ns over 16 cells. The filter's update needs one wide add more than
that in its two periods, since the first stage is full with the decode and the entry selection
(−0.02 ns after placement). The filter therefore cannot meet the
slow corner in two stages in this architecture, whatever the calibration paths become. The
calibration's paths can be cut into periods, since none of them acts on the loop in the period
of its reading except the correction of the held code during a gain reading.

### Two-stage filter

`bash benches/flow.sh` on commit 3e87036 (the two-stage filter, the count from the thermometer's edge, the multicycle paths and CORE_MARGIN 4) ran through global routing, and was stopped in the first iteration of detailed routing (9,572 violations at 80% of it, which the later iterations normally clear) to free the machine for a CI run. The table gives the database after global routing, timed with wires estimated from placement as below, and the flow's own metrics.

| figure (3e87036, after global routing) | slow | fast |
|---|---|---|
| worst setup slack, placement-estimated wires (ns) | −14.67 | −0.80 |
| worst hold slack, placement-estimated wires (ns) | 0.21 | 0.11 |
| hold slack of the `tdc_q` bits (ns) | 0.92 | 1.55 |
| the flow's worst setup slack over both corners after placement, clock tree and global routing (ns) | −16.22, −14.50, −16.04 | |
| the flow's worst hold slack after the clock tree and global routing (ns) | −0.30, −0.17 | |
| logic cells after synthesis, cell area (µm²) | 24,396, 176,871 | |

The worst paths at slow start at the TDC capture register and end in both first-stage step registers (`loop_filter.proportional_step`, `integral_step`, −14.6 ns), in the fine groups, and in the gain measurement's sum and the sequencer's lock counter, which read the binary error. The first stage, from the five-bit majority through the one-hot digits, the table selection over 29 bits and the 36-bit add of three operands, is over 35 cells deep after buffering, against the 10 to 14 that it was estimated at. Setup at slow therefore needs the first stage's add moved behind the register (the partial products registered and summed in the second stage), and the gain measurement and sequencer to read a registered error.

### One-stage filter

`bash benches/flow.sh` on commit b1f3779 (NUM_CORES 2, full-adder mapping off) ran synthesis, placement, clock tree synthesis and global routing, and detailed routing did not converge. After 45.7 minutes and 11 iterations it still held 13 metal-spacing violations, and the run was stopped, so the bench exited 1 on the failed step and printed no figure. The routed figures are therefore missing. The table gives the last database of that run (`5_1_grt.odb`, after global routing and its repair) timed by `flow/report.tcl` with wires estimated from placement (`estimate_parasitics -placement` and the platform's `setRC.tcl` in place of the SPEF), and the routed run on commit f87261c, which has the same RTL with the full adders mapped and the older TDC hold constraint.

| figure | b1f3779, after global routing | f87261c, routed |
|---|---|---|
| worst setup slack, slow (ns) | −28.038 | −35.941 |
| worst setup slack, fast (ns) | −3.131 | −5.387 |
| worst setup slack, typical, for reference (ns) | −10.371 | −14.166 |
| worst hold slack, slow (ns) | 0.284 | −1.265 |
| worst hold slack, fast (ns) | 0.125 | −0.311 |
| hold slack of the `tdc_q` bits, slow (ns) | 0.997 | −1.265 |
| hold slack of the `tdc_q` bits, fast (ns) | 1.579 | −0.311 |
| violations after detailed routing | 13 (stopped at iteration 11) | 0 |
| unconstrained endpoints | 0 | 0 |
| logic cells (without taps, fill and decaps) | 30,720 | 18,375 |
| cell area (µm²) | 209,477 | 169,177 |
| core area (µm²) | 388,814 | 352,408 |
| bench CPU time (s) | 7,230 up to the stop | 2,999 |
| bench wall time (s) | 3,840 up to the stop | 1,665 |

The flow's own metrics of the b1f3779 run agree: worst setup slack −28.26 ns after clock tree synthesis and −29.94 ns after global routing, worst hold slack 0.096 and 0.123 ns. Its steps took 2.2 minutes for synthesis, 3.1 for global placement, 3.3 for clock tree synthesis (221% of one core), 6.7 for global routing and 45.7 for the stopped detailed routing (5,357 CPU s). Against the plan's line of 40 CPU minutes and 30 wall minutes, the stopped run had already spent 120 and 64.

Power from `report_power` at the typical corner (tt, 25 °C, 1.80 V) on the same database is 2,126 mW with OpenSTA's default activity. That activity is propagated through the 48-bit products without the filter's real input statistics, and the combinational group carries 99.4% of it, so the total is not a figure of the part. The clock network alone takes 4.53 mW and the registers 7.44 mW at tt, each above the plan's 2 mW for the logic. A power figure that can be judged needs the activity of a locked run from the logic bench.

## Design failures

### Generic ABC pass did not finish

The first synthesis ran the default `abc` of Yosys `synth` on 31,300 generic gates. It was stopped after more than 15 minutes in that pass alone. With `SYNTH_ARGS = -noabc` synthesis takes about 2 minutes, and the flow's own ABC script maps the design.

### Full-adder mapping

The platform's config sets ADDER_MAP_FILE to `cells_adders_hd.v`, and the flow's `synth.tcl` then runs `extract_fa` and maps every full and half adder it finds to the `fa` and `ha` cells. The design failure of H-2 (about 18 ns at ss on the first RTL) was checked on main's RTL with two runs of `flow/run.sh floorplan` side by side on the configuration and SDC of commit b1f3779, one with the platform's setting and one with ADDER_MAP_FILE empty, each timed on its floorplan database at the slow corner with the reset synchroniser's paths left out (synthesized netlist, no wires).

| synthesis | cells | cell area (µm²) | `fa` and `ha` cells | worst setup slack, slow (ns) | worst path |
|---|---|---|---|---|---|
| stock, full adders mapped | 14,384 | 141,556 | 4,043 | −34.98 | `tdc_decode.captured[9]` to `loop_filter.fine_groups[16]`, 82 cells, 25 of them `fa` or `ha` |
| ADDER_MAP_FILE empty | 22,139 | 156,057 | 0 | −27.11 | `tdc_decode.captured[5]` to `loop_filter.fine_groups[12]`, 66 cells |

Without the mapping the filter path is 7.9 ns shorter, for 54% more cells and 10% more area, so the mapping stays off. The routed comparison is the run on commit f87261c (same RTL, stock mapping, the older TDC hold constraint) against the routed run below.

### Setup repair on hundreds of failing endpoints

With TNS_END_PERCENT = 100, repair after clock tree synthesis found 618 failing endpoints and ran for over ten minutes while the worst slack stayed between −36.5 and −36.0 ns. The run was stopped. With TNS_END_PERCENT = 0 the same step repairs the worst endpoint and ends in about a minute. The value must go back to 100 once the filter path fits a period.

### Crossing bound on lock and lol

The first SDC bounded both directions of the watchdog crossing at 3.5 ns. The path from `starved` through the OR gates to `lock` then had 1 ns after the output delay of 2.5 ns and failed by 1.97 ns after placement. The bound into the reference domain is now the reference period.

### TDC word held too briefly

The TDC word was first constrained as valid until 0.35 ns after the falling edge (the TDC reset at ff), while the clock tree's latency at the capture flops is 0.66 ns at fast and 1.71 ns at slow after routing. Hold failed on every bit of `tdc_q` by 1.265 ns at slow and 0.311 ns at fast (commit f87261c), and repair could not insert delay into a window of 0.82 ns. The TDC now starts its reset 2.13 to 2.68 ns after the falling edge at tt, ss and ff (TDC notes), and the SDC's minimum input delay is 2.0 ns. With it the `tdc_q` hold slack is 0.997 ns at slow and 1.579 ns at fast after global routing (commit b1f3779), and 0.92 and 1.55 ns on the two-stage RTL (commit 3e87036). Hold is not yet judged on a routed database.

### ABC without a delay target

The flow's Makefile reads ABC's delay target (`ABC_CLOCK_PERIOD_IN_PS`) from the SDC with a
pattern that takes `set clk_period VALUE` or a literal `-period VALUE`. The SDC set
`set period 8.333` and `create_clock -period $period`, so the pattern read `$period`, the
shell expanded it to nothing, and ABC ran without `-D` in every earlier flow run. The SDC now
names the variable `clk_period`. Alone it did not change the worst slack after placement
(main's RTL, −16.44 ns), since ABC's speed script already maps for delay.

### Wrapped arithmetic operators

`SWAP_ARITH_OPERATORS = 1` makes the flow's synthesis keep each adder as a module in several
architectures and lets the floorplan and resizing steps swap them for timing. It needs
`OPENROAD_HIERARCHICAL = 1`. With both on commit b6f6d32, synthesis took 11.3 minutes on one
thread and the floorplan's swap passed, but `3_4_place_resized` stopped with ODB-0499: the
swap's sanity check found eight pins of `gain_measure.ramp_next`'s wrapped adder on internal
module nets with no flat net. The option is not used.

### Flow bench in the sign-off configuration

With hold and routing met by the routed run of commit 10a141e, the flow bench was added to the
adpll configuration as the bench `flow` (no corners, 100 minutes) and a CI run was started on it
during the faults of the run of 13aa30c. Signoff started the six loop runs and the three model
benches first, and after 30 minutes the flow had not started, so it would have begun about 45
minutes into the spec stage and, at its 58 minutes, ended the run past the CI limit of 120
minutes. The run was stopped and the change not kept. The flow rows stay open until the bench
can start with the others or the flow's own time falls; detailed routing is 38.5 of its 58
minutes.

### Filter path several periods long

Every register of the reference domain is clocked on the falling edge, and the error captured at one falling edge reaches `fine` and `fine_groups` at the next, as the loop's latency of 1.5 periods assumes. The path runs from the TDC capture register through the population count, the error in eighths, the 48-bit products of the error with Ki or Kp and the gain schedule, the integrator sum and clamp, the proportional sum and clamp, and the group decode. With the full adders mapped it was 86 cells deep after routing and arrived 45.3 ns after the launching edge at slow (commit f87261c). Without the mapping the worst slack after global routing is −28.0 ns at slow and −3.1 ns at fast, still more than four periods. Sizing and buffering cannot close it. The filter now has two stages with the slow products as multicycle paths (commit 4ee0620), which takes the worst setup slack at slow to −14.7 ns after global routing (commit 3e87036). Its first stage was still two periods long. With the first stage ending at the picked entries it comes within 0.02 ns of the slow corner after placement, and the second stage misses by 14.4 ns; the analysis under "First stage ending at the picked table entries" shows that the two stages cannot both meet it, so the row stays open after three attempts (the one-stage filter, the two-stage filter of commit 3e87036, and the entries registered).

### Detailed routing did not converge

On commit b1f3779 the detailed router ended every iteration from the seventh on with 13 met3 spacing violations, each between a port's route (`tdc_q` bits and `i1[3]`) and `VDD` at x = 624.8 to 626.4 µm, which is the right edge of the die. Without the full-adder mapping the design has 54% more cells, so the core grew from 593.6 µm to 623.5 µm a side at the same utilization, and the pins on that edge now meet the power grid's straps there. The flow with the mapping routed cleanly on the smaller die. The cause has not been tested by a finished rerun. CORE_MARGIN is now 4 µm instead of 1 (commit 3e87036), whose detailed routing was stopped in its first iteration.
