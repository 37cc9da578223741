# adpll_ctrl registers and pins

The logic has 8-bit registers on a 4-bit address, in two pages. Addresses 0 (control) and 1 (status) are the same on both pages, and bit 7 of the control register selects the page of addresses 2 to 15. The register port is in the reference domain, and every register of the logic is clocked on the falling edge of `clk_ref`. A write is taken on the falling edge at which `we` is high, with `addr` and `wdata` stable around that edge. `rdata` is registered, so it shows the register at `addr` from the falling edge after `addr` is presented, with the value held before any write on that edge.

## Register map, page 0

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | control | 7, 4:0 | read/write | see below | sequencer control and page |
| 1 | status | 7:0 | read | 0 | state and flags |
| 2 | coarse low | 7:0 | read/write | PRESET_COARSE[7:0] | coarse code bits 7 to 0 (reads the live code) |
| 3 | coarse high | 0 | read/write | PRESET_COARSE[8] | coarse code bit 8 (reads the live code) |
| 4 | fine | 7:0 | read/write | PRESET_FINE | start code of the fine integrator |
| 5 | | | | 0 | not used |
| 6 | i1 | 5:0 | read/write | PRESET_I1 | I1 DAC code (reads the live code) |
| 7 | window | 7:0 | read/write | 8 | self-test window W in reference periods |
| 8 | count low | 7:0 | read | 0 | counter reading of the last self-test or band search step, bits 7 to 0 |
| 9 | count high | 3:0 | read | 0 | counter reading, bits 11 to 8 |
| 10 | kp | 7:0 | read/write | PRESET_KP (54) | proportional gain in 1/8 fine code per TDC step |
| 11 | ki | 7:0 | read/write | PRESET_KI (138) | integral gain in 1/4096 fine code per TDC step |
| 12 | bias wait | 7:0 | read/write | PRESET_WAIT (4) | reference periods with `div_rst` high after reset or hold |
| 13 | align | 4:0 | read/write | PRESET_ALIGN | extra DCO cycles in the first divider period after release |
| 14 | live fine | 7:0 | read | PRESET_FINE | fine code at the output |
| 15 | | | | 0 | not used |

Unused bits and unused addresses read as zero. A write to a low byte (address 2, or 3 on page 1) is held until the matching high byte is written, and both bytes then reach the register on the same edge. The low byte reads back the register, not the held byte. A window below 8 is stored as 8. A bias wait of 0 or 1 both give one period. The coarse and I1 registers reach their outputs while the sequencer is in bias, and a write at any other time replaces the live code on the next falling edge. Calibration then moves the live codes. The fine start code is loaded into the integrator in bias in manual mode and with PRESET_LOCKED, and mid-code (128) is loaded for a calibration. Kp and Ki are scaled inside the filter by the gain schedule (1 - kappa u)^2, where u is the integrator's code less 128, so the register values are the gains at mid-code.

### Control (address 0)

| bit | name | reset | function |
|---|---|---|---|
| 0 | hold | PRESET_CTRL[0] | 1 holds the sequencer in bias with `div_rst` high and the register codes at the outputs, and clears lock, calfail and the calibration. Writing 0 starts the sequence. |
| 1 | n32 | PRESET_N32 | 1 selects N = 32, 0 selects N = 31. It is taken while `div_rst` is high. |
| 2 | manual | PRESET_CTRL[2] | 1 starts from the register codes with align and acquisition, without calibration. It is taken at the release after bias. |
| 3 | self-test | 0 | writing 1 starts a self-test. Reads as 0. |
| 4 | lol clear | 0 | writing 1 clears lol. Reads as 0. |
| 7 | page | PRESET_CTRL[7] | selects page 0 or page 1 for addresses 2 to 15 |

### Status (address 1)

| bits | name | function |
|---|---|---|
| 2:0 | state | sequencer state, encoded as below |
| 3 | lock | copy of the lock pin |
| 4 | lol | copy of the lol pin |
| 5 | calfail | copy of the calfail pin |
| 6 | self-test done | set when a self-test has finished, cleared when one starts |
| 7 | self-test pass | set when the last count was within one of W floor(N/2) |

| state | encoding |
|---|---|
| bias | 0 |
| band | 1 |
| align | 2 |
| refine | 3 |
| acquire | 4 |
| measure | 5 |
| retrim | 6 |
| locked | 7 |

### Page 1

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 2 | trim exponent | 7:0 | read/write | PRESET_K (51) | k of the law R proportional to I1^k, in 1/64 |
| 3 | gain target low | 7:0 | read/write | PRESET_TARGET (5829) | target of the gain reading, bits 7 to 0 |
| 4 | gain target high | 7:0 | read/write | PRESET_TARGET (5829) | target of the gain reading, bits 15 to 8 |
| 5 | gain low | 7:0 | read | 0 | last gain reading referred to mid-code, bits 7 to 0 |
| 6 | gain high | 7:0 | read | 0 | gain reading bits 15 to 8, as they were when address 5 was last presented |
| 7 | band step | 7:0 | read/write | 64 | fine codes a coarse code, used for band moves until one is measured |
| 8 | refine gain | 7:0 | read/write | 105 | coarse codes for each eighth of a TDC step a period, in 1/256 |
| 9 | result | 7:4, 2, 1:0 | read | 0 | calfail cause, trim converged, retrims made |
| 10 | band code | 5:0 | read | 0 | result of the last band search (coarse bits 8 to 3) |
| 11 | measured band step | 7:0 | read | 0 | band step from the last calibration, 0 until one is measured |
| 12 | bank curvature | 5:0 | read/write | PRESET_CURVATURE (25) | kappa of the fine law, in 2^-14 a code, which refers each gain reading to mid-code, shifts the reading's centre and schedules Kp and Ki |

The gain reading is 5945 at G* (2.8 kHz/ps at N = 32, scaled by N/32, for steps of 91 codes), and the target is 0.980 G*. Kp = 54/8 and Ki = 138/4096 are the plan's gains scaled down for the filter's latency of 2.5 periods. The trim exponent and bank curvature are fitted at each corner by the model bench, which writes them before a cold start. The band step reset is the coarse step over the fine step in lock at tt (1.8 MHz over 28 kHz). The refine gain reset is that of the DCO at tt (1.4 MHz coarse step, 10 ps TDC step), and the schematic figures at ss and ff give 91 and 87. The reset value serves at every corner in the logic bench, because refine makes a second move.

| calfail cause | code |
|---|---|
| counter read zero in the band search | 1 |
| band search ended at either end | 2 |
| retrim asked to go past I1 code 1 or 62 from that code | 3 |
| acquisition time-out | 4 |
| slip limit | 5 |
| refine saturated after the second band search | 6 |
| three gain readings rejected in a row | 7 |

## Parameters

| parameter | default | function |
|---|---|---|
| PRESET_COARSE, PRESET_FINE, PRESET_I1 | 256, 128, 28 | reset codes |
| PRESET_N32 | 1 | reset value of n32 |
| PRESET_CTRL | 0 | reset value of the control register (hold, manual, page) |
| PRESET_ALIGN | 0 | reset value of the align register |
| PRESET_WAIT | 4 | reset value of the bias wait |
| PRESET_KP, PRESET_KI | 54, 138 | reset gains at mid-code. Both at 0 hold the fine code. |
| PRESET_TARGET | 5829 | reset gain target |
| PRESET_K | 51 | reset trim exponent |
| PRESET_CURVATURE | 25 | reset bank curvature |
| PRESET_LOCKED | 0 | 1 goes from bias straight to the locked state with lock asserted and gear 1x, from the preset codes, passing over the two readings after release |

With PRESET_LOCKED the sequencer skips calibration, but band tracking stays active in lock and moves the coarse code if the integrator's code leaves 51 to 204.

## Pins

Every output is a register output, or a decode of registers (`ext`, `lock`, `lol`), so each output changes only after a falling edge of `clk_ref`, except that lol rises from the feedback domain when the reference is lost. The lock pin is the sequencer's lock and not lol. The async reset sets every output at once. The reset is released inside the logic on the second falling edge after `rst_n` rises.

| pin | direction | width | timing | function |
|---|---|---|---|---|
| clk_ref | input | 1 | | buffered reference, logic on its falling edge |
| rst_n | input | 1 | asynchronous | reset, active low |
| tdc_q | input | 38 | sampled at the falling edge | vernier thermometer word |
| fb | input | 1 | rising edge | retimed divider output, clock of the watchdog |
| count | input | 12 | sampled two falling edges after `cnt_en` falls | counter reading |
| addr, wdata, we | input | 4, 8, 1 | sampled at the falling edge | register port |
| rdata | output | 8 | falling edge after `addr` | register read data |
| coarse | output | 9 | falling edge | coarse code |
| fine | output | 8 | falling edge | fine code, for observation |
| fine_groups | output | 19 | falling edge | fine bank groups, registered with the code: g0 to g3 are code bits 0 to 3 (groups of 1, 2, 4 and 8 cells), and g(3+t) for t = 1 to 15 is set when code bits 7 to 4 are t or more (groups of 16 cells) |
| i1 | output | 6 | falling edge | I1 code |
| p | output | 5 | falling edge, held one period | p[0] to div_cml, p[1] to p[4] to the TSPC cells 2 to 5 |
| ext | output | 4 | falling edge | ext[0] to ext[3] to the TSPC cells 2 to 5, 1 makes that cell the last |
| div_rst | output | 1 | falling edge | divider and retime reset, active high |
| cnt_en | output | 1 | falling edge | counter gate, high for W periods |
| cnt_clr | output | 1 | falling edge | counter clear, high for one period |
| lock | output | 1 | falling edge | lock flag |
| lol | output | 1 | falling edge, or rising edge of `fb` | loss of lock, sticky until cleared |
| calfail | output | 1 | falling edge | calibration failed |
| dither | output | 3 | falling edge | TDC start delay d to `ref_buf` (d0 the LSB), d/8 of a step |

The divider settings are:

| N | cells | ext | p |
|---|---|---|---|
| 32 | 5 | 1000 | 00000 |
| 31 | 4 | 0100 | 01111 |
| 32, slip | 5 | 1000 | 00001 (one period of 33) |
| 31, slip | 4 | 0100 | 01110 (one period of 30) |
| 32, first period | 5 | 1000 | align (32 + align cycles) |
| 31, first period | 4 | 0100 | 15 - min(31 - align, 15), or 01111 for align 0 |

## Co-simulation vectors

`rtl/adpll_cosim.sv` carries the pins of `adpll_ctrl` on one input vector and one output vector, with a timescale of 1 ps. Its parameters are those of `adpll_ctrl` except PRESET_K and PRESET_CURVATURE, which take their defaults.

| din bits | signal |
|---|---|
| 0 | clk_ref |
| 1 | rst_n |
| 2 | fb |
| 40:3 | tdc_q[37:0] |
| 52:41 | count[11:0] |
| 56:53 | addr[3:0] |
| 64:57 | wdata[7:0] |
| 65 | we |

| dout bits | signal |
|---|---|
| 8:0 | coarse[8:0] |
| 27:9 | fine_groups[18:0] |
| 33:28 | i1[5:0] |
| 38:34 | p[4:0] |
| 42:39 | ext[3:0] |
| 43 | div_rst |
| 44 | cnt_en |
| 45 | cnt_clr |
| 46 | lock |
| 47 | lol |
| 48 | calfail |
| 56:49 | rdata[7:0] |
| 59:57 | dither[2:0] |

The 8-bit `fine` port is left open in the wrapper, so the bank sees only the groups.

ngspice's Icarus shim (`ivlng`, ngspice 45) keeps each port in one 32-bit word. A d_cosim port of 33 bits hung ngspice in a test, while 32 bits passed. The Icarus deck therefore uses `rtl/adpll_cosim_ivl.sv`, which wraps `adpll_cosim` with the vectors split into words of at most 32 bits (`din_top` [65:64], `din_high` [63:32], `din_low`, `dout_high` [59:32], `dout_low`). The shim takes the ports in declaration order and each port with its most significant bit first, so the d_cosim instance lists the nodes in the same order for both modules:

```
adut [din65 din64 ... din1 din0] [dout59 dout58 ... dout1 dout0] logic
.model logic d_cosim simulation="ivlng" sim_args=["adpll.vvp"] delay=10p
```

The `delay` parameter of d_cosim defaults to 1 ns and must be set. The vvp file is built with the wrapper first, because the other files carry no timescale of their own:

```
iverilog -g2012 -s adpll_cosim_ivl -o adpll.vvp rtl/adpll_cosim_ivl.sv rtl/adpll_cosim.sv \
  rtl/adpll_ctrl.sv rtl/adpll_reset_sync.sv rtl/adpll_dither.sv rtl/adpll_tdc_decode.sv \
  rtl/adpll_sequencer.sv rtl/adpll_loop_filter.sv rtl/adpll_gain_measure.sv rtl/adpll_gain_refer.sv \
  rtl/adpll_trim.sv \
  rtl/adpll_watchdog.sv rtl/adpll_divider_control.sv rtl/adpll_self_test.sv rtl/adpll_registers.sv
```

A parameter is set with `-P adpll_cosim_ivl.PRESET_ALIGN=14`, for example. The source of the Verilator shim (`vlnggen`) sets each bit with a shift of a 32-bit integer, so it cannot serve ports above 32 bits either, and it reorders ports. Neither wrapper has been run through it.
