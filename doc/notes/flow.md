# Flow

`adpll_ctrl` is placed and routed by the stock OpenROAD flow for sky130hd, from the RTL in `rtl/` to a routed and extracted layout. `flow/run.sh` runs the flow's own Makefile with `flow/config.mk` into `build/flow/`, and `benches/flow.sh` is the sign-off bench `flow` (`make flow`). The bench empties `build/flow/`, runs the flow from synthesis through detailed routing and the final report, and times the routed layout at the slow and fast corners with `flow/report.tcl`. It prints `setup_slack_ns` and `hold_slack_ns` (the worst of the two corners), `route_violations` after detailed routing, the cell count and area, and its own CPU and wall time. A failed step, a missing report or an unread figure makes it exit non-zero.

## Settings

| setting | value | reason |
|---|---|---|
| front end | `read_slang` of `rtl/adpll_*.sv` without the two cosim wrappers, top `adpll_ctrl` at its default parameters | the wrappers exist for ngspice's d_cosim |
| SYNTH_ARGS | `-noabc` | kept for the run below, and the flow's own ABC maps the gates (see the generic ABC pass under design failures) |
| CORE_UTILIZATION, CORE_ASPECT_RATIO | 40%, 1 | 13,751 cells after synthesis on commit 61a691f (14,384 and 784 flip-flops on f87261c), with room for repair buffers and routing |
| PLACE_DENSITY | 0.60 | the platform's value |
| CORNERS | slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) | the sign-off corners of sky130hd, with synthesis mapped at tt |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | repair aims past zero |
| TNS_END_PERCENT, SKIP_LAST_GASP | 0, 1 | setup repair works on the worst endpoint alone while the filter path is several periods long |
| NUM_CORES | 2 | machine share |

The stock clock tree repair is kept, and no POST_CTS_TCL is used. The port delays count from the `clk_ref` pin and not from the mean arrival of the tree, because the TDC start and the logic clock are one net (`refb`), so the SDC need not be read again once the tree is built. `flow/report.tcl` reads the routed database, the flow's own extraction (`6_final.spef`) and the committed SDC at the slow, fast and typical corners in one session, and takes the worst path of each check at each corner. The typical corner is printed for reference only.

## Clocks and constraints

All figures are in ns. Every register of the reference domain is clocked on the falling edge of `clk_ref`, so a path from an input to a register, or from a register to an output, has half a period.

| item | constraint | basis |
|---|---|---|
| `clk_ref` | period 8.333 (120 MHz) | reference |
| `fb` | period 3.5, high for 0.45 | 16 cycles of the fastest DCO (4.47 GHz at ff), an N = 31 release shortened by 15, and a pulse of one first-cell period |
| uncertainty | 0.2 setup, 0.05 hold | both clocks |
| derate | 0.95 early, 1.05 late | cells and nets |
| `tdc_q` | valid 3.7 after the rising edge, held 0.35 after the falling edge | the TDC's last stage settled at ss, and its reset at ff |
| `count` | input delay 2.0 | the count is read a period after the gate closes |
| `coarse`, `fine`, `fine_groups`, `i1`, `p`, `ext`, `div_rst`, `cnt_en`, `cnt_clr`, `dither` | output delay 2.0 before the rising edge | every code must reach its block a quarter period before the next TDC start |
| `addr`, `wdata`, `we` | input delay 0.5 to 2.5 | register port |
| `rdata`, `lock`, `lol`, `calfail` | output delay 2.5 | register port and status pins |
| `rst_n` | at most 4.17 to the reset synchroniser, no hold check | asynchronous assertion, release through `adpll_reset_sync` |
| `clk_ref` to `fb` | at most 3.5 without clock latency, no hold check | `toggle` into `seen[1:0]`, `taken` into `taken_sync[1:0]`, and the reset release, which comes while `div_rst` holds the divider still |
| `fb` to `clk_ref` | at most 8.333 without clock latency, no hold check | `starved` into `starved_sync[1:0]`, and the direct path of `starved` to `lol` and `lock` |
| drive and load | `sky130_fd_sc_hd__inv_2` on every input, 20 fF on every output | the analog blocks sit beside the logic, and each input of a block is one inverter |

No false path covers a synchronous path, and `check_setup` finds no unconstrained endpoint, clock-less register or port without a delay.

## Results

| figure | value |
|---|---|
| worst setup slack, slow (ns) | −35.941 |
| worst setup slack, fast (ns) | −5.387 |
| worst setup slack, typical, for reference (ns) | −14.166 |
| worst hold slack, slow (ns) | −1.265 |
| worst hold slack, fast (ns) | −0.311 |
| violations after detailed routing | 0 |
| unconstrained endpoints | 0 |
| logic cells (without taps, fill and decaps) | 18,375 |
| cell area (µm²) | 169,177 |
| core area (µm²) | 352,408 |
| bench CPU time (s) | 2,999 |
| bench wall time (s) | 1,665 |

The figures come from `bash benches/flow.sh` on commit f87261c, on the routed layout with the flow's own extraction. The earlier `flow/run.sh` on commit 5eaaab4, timed by `flow/report.tcl`, gave the same slack, violations, cells and area, in 32.8 minutes of wall time and 59.9 of CPU time. `signoff sim signoff/adpll.toml flow --corner tt` on commit b33a411 gave the same figures in 1,584 s of wall time and 2,863 s of CPU time, and judged `flow_route` met and `flow_setup` and `flow_hold` missed. The flow's final report agrees on the worst setup slack (−35.94 ns) and gives a minimum `clk_ref` period of 44.27 ns at the slow corner. Detailed routing takes about 20 minutes of wall time with two threads, against the 8 minutes that the CI budget gives the flow.

`bash benches/flow.sh` on commit 61a691f (NUM_CORES 2, `-noabc`) had not finished detailed routing when these notes were written, 23 minutes after its start, so it has no routed figures yet. The flow's own metrics of that run are below, each the worst over its corners.

| step | wall time | worst setup slack (ns) | worst hold slack (ns) |
|---|---|---|---|
| synthesis | 37 s | | |
| global placement | 12 min 13 s | −29.70 | 0.12 |
| detailed placement | 26 s | −29.79 | 0.12 |
| clock tree synthesis | 2 min 31 s | −25.99 | −1.45 |
| global routing | 4 min 20 s | −27.58 | −1.34 |

Global placement, which is timing-driven, takes the largest share before routing, and the bench cannot come under 8 minutes while the filter path keeps hundreds of endpoints failing.

## Design failures

### Generic ABC pass did not finish

The first synthesis ran the default `abc` of Yosys `synth` on 31,300 generic gates. It was stopped after more than 15 minutes in that pass alone. With `SYNTH_ARGS = -noabc` synthesis takes about 70 s, and the flow's own ABC script maps the design.

On commit 61a691f, `flow/run.sh SYNTH_ARGS= synth` (the stock script with the generic ABC pass) finished in 228 s of wall time and 121 s of CPU time, beside a running flow, with 13,593 cells and 125,000 µm² against 13,751 cells and 133,000 µm² with `-noabc`. The plain `synth` of the logic bench also runs through in about a minute on both 90b0f13 and 0578ddd. The empty SYNTH_ARGS has not yet been through a whole bench run, so `-noabc` stays until it has.

### Setup repair on hundreds of failing endpoints

With TNS_END_PERCENT = 100, repair after clock tree synthesis found 618 failing endpoints and ran for over ten minutes while the worst slack stayed between −36.5 and −36.0 ns. The run was stopped. With TNS_END_PERCENT = 0 the same step repairs the worst endpoint and ends in 58 s at −35.9 ns. The value must go back to 100 once the filter path fits a period.

### Crossing bound on lock and lol

The first SDC bounded both directions of the watchdog crossing at 3.5 ns. The path from `starved` through the OR gates to `lock` then had 1 ns after the output delay of 2.5 ns and failed by 1.97 ns after placement. The bound into the reference domain is now the reference period.

### Filter path several periods long (open)

Every register of the reference domain is clocked on the falling edge, and the error captured at one falling edge reaches `fine` and `fine_groups` at the next, as the loop's latency of 1.5 periods assumes. The path runs from the TDC capture register through the population count, the error in eighths, the products of the error with Ki or Kp and the gain schedule (48-bit in the RTL), the integrator sum and clamp, the proportional sum and clamp, and the group decode. Routed, it is 86 cells deep, 18 of them full adders, and arrives 45.3 ns after the launching falling edge at the slow corner, clock latency included. The worst setup slack is −35.9 ns at slow, −14.2 ns at typical and −5.4 ns at fast, and 619 endpoints fail setup and 38 fail hold in the flow's final report. Sizing and buffering cannot close a path five times the period. The path must be split over more periods or made shallower in the RTL, and the filter's latency, the filter bench's model and the loop gains then change together.

Commit 61a691f makes the path shallower without changing the filter's outputs on any clock. The factor is multiplied into Ki and Kp from registers alone (26 bits each), so that product settles while the TDC word is decoded, and the error is then multiplied by the scaled gain in 36 bits. The error lies in −128 to 183 and a scaled gain below 2^26, so no product reaches 2^35 and the 48-bit arithmetic lost nothing that 36 bits keep. The bases of the two schedule squares lie in 0 to 196096 and are held in 18 bits (commit 0578ddd, which also clears two lint warnings). After clock tree synthesis the worst setup slack is −25.99 ns at slow, against −35.9 ns before. The path still holds the population count, the error product and three carry chains with their clamps and the group decode, which cannot fit one period at ss. The smallest split is a register on the two scaled error products (the integrator step and the proportional step), which puts the count and the products in one period and the sums, clamps and decode in the next. That adds one period to the loop's latency (2.5 periods in all) and was not made, because the loop gains, the model and the benches must move with it. Each half would still be near three periods long at ss, so closing at slow needs further stages as well.

| check against 90b0f13 | commit | result |
|---|---|---|
| `make test` | 61a691f | model tests 325 passed, 0 failed, then the logic bench stopped on two lint warnings (unused top bits of `base`), cleared in 0578ddd |
| `bash benches/logic/run.sh` | 0578ddd | failures 0, unknown outputs 0, lint warnings 0, latches 0, printed figures identical to 90b0f13 |
| Yosys proof of `adpll_loop_filter` (`equiv_make`, `equiv_simple`, `equiv_induct`) | 61a691f | stopped at the 600 s limit on the integrator bits, not proven |
| Verilator comparison of the old and new `adpll_loop_filter`, every input random (seed 12345) | 0578ddd | 2,000,000 cycles, 1,623,971 in run mode, 0 differing |
| Verilator comparison of the old and new `adpll_ctrl`, random TDC words, counts and register writes (seed 20261223) | 0578ddd | 1,000,000 cycles, 0 differing on every output |

The comparisons are random-stimulus simulations and not a formal proof.

### TDC word held too briefly for the capture register (open)

The TDC word is valid from 3.7 ns after the rising edge (last stage settled at ss) until the TDC reset sets it, 0.355 ns after the falling edge at ff (0.657 ns at ss). The capture register is clocked on the falling edge through the tree, whose latency at the capture flops is 1.71 ns at slow and 0.66 ns at fast after routing, so the word changes before the capture edge arrives. Hold fails on every bit of `tdc_q`, by −1.265 ns at slow and −0.311 ns at fast. The window of 0.82 ns between the two limits is too narrow for a delay on the inputs. On the database after clock tree synthesis the setup slack of these inputs is 0.820 ns at slow and 0.571 ns at fast against hold slacks of −1.481 and −0.391 ns, and a separate `repair_timing -hold` on it made no move (RSZ-0064). The setup time and uncertainties of the capture flop at ss take most of the window even with no tree at all. The TDC must therefore hold its word well past the falling edge (a later reset), or capture it in its own register, before the logic can time this interface.

Capture on the rising edge is no cure, because the word is reset before the next rising edge, and a retiming register in the logic meets the same window at its own input. After clock tree synthesis on commit 61a691f the hold slack of these inputs is −1.446 ns. The interface needs the TDC reset at least 1.3 ns later at ss and 0.35 ns later at ff than now, with margin for the tree, or a register inside the TDC clocked by the `clk_ref` pin that holds the word for the whole low half of the period.
