# fantail-adpll datasheet

fantail-adpll is an integer-N all-digital PLL for SKY130 that makes the 3.72 or 3.84 GHz
sampling clock of an ADC from a 120 MHz reference (N = 31 or 32). It runs from 1.8 V ±5% over
−40 to 125 °C. The LC DCO is tuned coarsely by a 9-bit switched MIM bank and finely by a bank
at the sources of a degenerated cross-coupled pair, whose capacitance reaches the tank shrunk
by gm²/(2ω0C)². The fine bank is 255 identical MIM cells in 19 groups on an 8-bit code. A
38-stage vernier TDC measures the phase of the retimed divider edge against
the reference, and a proportional-integral filter closes the loop at the reference rate.

Every figure below names the run that made it and says whether it is a schematic figure from
transistors, an extracted figure of the drawn fine bank, or a model figure. The fine bank
(`dco_fine`) is the one drawn block. Its extracted figures come from its own configuration,
while the loop and model figures still run on its schematic.

## Pins

| pin | direction | function |
|---|---|---|
| ref | input | 120 MHz reference, 1.8 V CMOS levels |
| rst_n | input | asynchronous reset, active low |
| addr[3:0], wdata[7:0], we | input | register port, sampled at the falling edge of the reference |
| rdata[7:0] | output | register read data |
| outp, outn | output | CML clock to the sampling switch |
| lock | output | lock flag |
| lol | output | loss of lock, sticky until cleared |
| calfail | output | calibration failed |
| vdd, vss | supply | 1.8 V ±5% |

The registers are listed in the register map of the controller's reference (registers and
pins of adpll_ctrl, section Register map).

## Operation

After reset the controller holds the dividers in reset for the bias wait, then calibrates from
the register codes. A binary search of the upper six coarse bits counts first-cell periods over
32 reference periods at mid fine code. The dividers are released with the align count, and
while the TDC reads saturated the feedback slips by one DCO cycle every third period with a
small fine creep. Refine reads the TDC slope over 2 and then 8 periods and moves the coarse code
to the nearest band. Acquisition runs the filter at four and then two times its gains for 96
periods each. With the integrator's code far enough inside the bank, the gain is then read by
stepping the fine code +92 and −90 codes (about ±2.5 MHz) every 8 periods with the filter held and fitting a least-squares slope over 128 dithered
readings. The reading is referred to mid-code through the bank's curvature (a page 1
register), and while it is more than 5% from its target the I1 code is retrimmed by (G*/G)^(1/k) and the sequence from align
runs again, at most three times. Lock is flagged after 64 consecutive periods with |e| ≤ 2. In
lock, band tracking moves the coarse code by one when the integrator's code leaves 51 to 204,
and offsets the integrator by the band step measured at calibration.

Loss of lock is flagged when the reference stops (a watchdog on feedback edges) or after eight
consecutive saturated readings, and lol stays set until it is cleared through the register
port. calfail is set for a count of zero, a search that ends at either end of the coarse range,
a retrim that asks for more I1 than code 62 or less than code 1 gives, an acquisition time-out
or the slip limit, and its cause can be read back. The manual bit skips calibration and starts from the register codes.

The TDC start is delayed by d·Δ/8, where d is a pseudo-random 3-bit code from the controller,
and the decode adds d/8 back, so the error is carried in eighths of a step and the TDC has no
dead zone in lock.

The PI filter has one pipeline register: the products of a reading with both gains are formed
in one period and added in the next, so the fine code acts 2.5 reference periods after the TDC
reading. Its reset gains are Kp = 54/8 and Ki = 138/4096 of a fine code a TDC step, scaled by
the bank's curvature from the integrator's code every fourth period.

The self-test gates the ripple counter on the first divider cell for W reference periods (8 to
255) and expects W·⌊N/2⌋ within one count.

## Results

Figures of the CI run of this release (`.ci/run` on a clean clone of commit fd5de29). The
oscillator and TDC figures come from schematic runs at the corner in the model bench
(`benches/model.sh`), and the loop figures from the C++ model fitted to them.

| figure | tt | ss | ff | limit | kind |
|---|---|---|---|---|---|
| trim exponent k (R ∝ I1^k) | 0.70 | 0.60 | 0.98 | | schematic |
| trimmed I1 code, N = 31 and 32 | 17, 28 | 25, 49 | 18, 21 | 1 to 62 | model |
| I1 margin of the worst cold start (codes) | 14 | 6 | 13 | | model |
| band overlap at 3.72 and 3.84 GHz (% of R) | 73.3, 73.8 | 75.8, 76.1 | 74.8, 72.2 | ≥ 30 | schematic |
| average fine step at 3.72 and 3.84 GHz (kHz) | 33.4, 36.3 | 41.1, 43.3 | 30.1, 30.3 | ≤ 50 | schematic |
| TDC step (ps) | 9.57 | 12.90 | 8.20 | ≤ 15 | schematic |
| 20-code gains of the fine table against the smooth law (%) | −4.38 to +5.19 | −1.52 to +1.65 | −3.68 to +3.82 | | schematic |
| group-boundary steps of the fine table (local mean steps) | 0.98 to 1.22 | 0.98 to 1.13 | 0.98 to 1.44 | | schematic |
| bandwidth after trim (MHz) | 0.89 to 1.10 | 0.91 to 1.04 | 0.91 to 1.07 | 0.75 to 1.25 | model |
| peaking after trim (dB) | 0.82 | 0.81 | 0.81 | ≤ 1 | model |
| worst of 512 cold starts and 16 noisy starts to lock (µs) | 17.79 | 19.04 | 19.18 | ≤ 20 | model |
| retrims of the worst start | 3 | 3 | 3 | | model |
| dead oscillator ends in calfail, 512 starts | yes | yes | yes | yes | model |
| largest drift of a law or overlap run (MHz) | 0.015 | 0.076 | 0.067 | ≤ 0.1 | schematic |
| DCO at I1 code 63 from a small kick, differential amplitude (V) | 0.80 | 0.84 | 0.79 | ≥ 0.6 | schematic |

The fine table is read at the N = 32 trim, and the bandwidth, peaking and cold starts run on it.
The bandwidth and peaking are taken at both N and at both ends of the band-tracking window
(fine 51 and 204) with the logic's gain schedule. The cold starts are 512 a corner: every 32nd
coarse code, four divider releases, four target positions across a coarse step and both N, and
a start that does not lock counts as the whole run. The logic bench at tt gives lol 51
reference periods after the reference stops, and its 15 cases pass.

The fine bench (signoff's bench `fine` at tt, 20 fixed-seed mismatch samples, schematic) gives
a smallest fine step of 9.30 kHz (sample 4) over every code at I1 codes 1 and 62 in the same
CI run, and 14.13 kHz in the best sample.

The transistor runs of the loop (`benches/loop.sh`, the whole IP on the schematic with the
logic in Icarus through d_cosim) take the model bench's pass at their corner: its law runs and
TDC sweep and the calibration of both outputs in the model fitted to them, run once a corner
within a sign-off run. Each run then starts in lock at the band and I1 code that the
calibration ends on, and is compared with the model on a phase step of ten TDC steps after four
periods. The lock code and the reference placement come from held runs of the same netlist: a
probe that stops just past the release, and a held run released on the tank's crest. The phase is
read against the reference pin, less the reference buffer's delay at dither code 0. The runs
are noiseless, so their phase error is no measure of random jitter. CI run of commit fd5de29
(schematic; model for the agreement):

| figure | tt 31 | tt 32 | ss 31 | ss 32 | ff 31 | ff 32 | limit |
|---|---|---|---|---|---|---|---|
| band, I1 code, lock code | 241, 17, 146 | 305, 28, 151 | 363, 25, 151 | 418, 49, 135 | 70, 18, 142 | 153, 21, 118 | |
| model's band, I1 code, fine code | 241, 17, 126 | 305, 28, 157 | 363, 25, 153 | 418, 49, 138 | 70, 18, 129 | 153, 21, 134 | |
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| probe's release, held run's release (cycle) | 0.460, 0.250 | 0.468, 0.250 | 0.546, 0.250 | 0.560, 0.250 | 0.362, 0.250 | 0.369, 0.250 | |
| drift before the step (TDC steps a period) | 0.005 | 0.009 | 0.002 | −0.006 | 0.006 | 0.008 | ≤ 0.1 |
| first feedback edge from the setpoint (steps) | 0.121 | 0.135 | 0.050 | 0.063 | 0.119 | 0.144 | ≤ 1 |
| largest gap to the model (% of the step) | 2.0 | 1.0 | 0.2 | 2.1 | 1.1 | 2.6 | |
| loop-gain error against the model (%) | 6.4 | −0.2 | 0.3 | −8.6 | 4.1 | −10.6 | |
| model agreement (%) | 6.4 | 1.0 | 0.3 | 8.6 | 4.1 | 10.6 | ≤ 20 |
| self-test count for W = 8, error | 120, 0 | 128, 0 | 121, 1 | 128, 0 | 120, 0 | 128, 0 | ≤ 1 |
| supply power, logic excluded (mW) | 25.1 | 26.1 | 24.7 | 26.6 | 26.2 | 26.6 | ≤ 90 |
| CPU: pass (read), fits, held runs, transistor run (s) | 0.2, 230, 545, 1284 | 0.2, 231, 561, 1324 | 0.2, 272, 477, 1250 | 0.2, 203, 486, 1271 | 0.2, 258, 562, 1285 | 0.2, 263, 609, 1289 | |
| CPU and wall time of the run (s) | 2068, 3198 | 2130, 3079 | 2009, 3219 | 1971, 3047 | 2119, 3332 | 2175, 3396 | |

At N = 32 the transistor loop is 8.6 and 10.6% slower than the model at ss and ff, and at
N = 31 6.4 and 4.1% faster at tt and ff. The model takes the bank as linear at the fitted Kdco,
and a replay with the fitted curvature did not remove the gap at ss without opening one at tt
and ff (loop notes, design review H-12). The pass's CPU is counted in the model bench at each
corner. The CPU times were measured with every core busy.

The reference buffer's dither step is 0.169, 0.150 and 0.172 of a TDC step at tt, ss and ff
(1.61, 1.86 and 1.35 ps in the CI run of d470446), larger than the eighth of a step that the logic adds back a code,
because the dither loads were sized for the 32-stage TDC (design review E-5).

## Noise and spur

Random jitter and phase noise are estimates. ngspice has no periodic noise analysis and its
devices are silent in transient, so the DCO's phase noise comes from its impulse sensitivity
(charge kicks in a transient) and from `.noise` at the cycle's bias points, the edge noise of the
reference buffer, the TDC's first stages and the retime from `.noise` at their trip points, and
the jitter from the loop model run with seeded noise sources of those sizes and the reference's
assumed noise (−150 dBc/Hz floor, −135 dBc/Hz at 10 kHz). The spur comes from a transistor DCO
bench with its divider running, a one-code toggle of the fine code and a 20 mV droop through
0.5 Ω at every reference edge. The DCO's bias line vbp is filtered (about 400 kΩ of poly into
3.2 pF to vdd and the gates, a corner of 44 to 68 kHz), and the filter is bypassed while lock
is low, so start-up and every I1 change of the calibration settle as without it.

Model bench in the CI run of commit fd5de29 (a clean clone; schematic block runs at the
calibrated codes of N = 32; model loop with the two-stage filter).

| figure | tt | ss | ff | limit | kind |
|---|---|---|---|---|---|
| DCO phase noise at 1 MHz, filter in (dBc/Hz) | −113.94 | −115.36 | −111.02 | ≤ −113 (stretch) | estimate from schematic runs |
| edge noise of the TDC start and the feedback edge (ps rms) | 0.084, 0.169 | 0.132, 0.278 | 0.066, 0.128 | | estimate from schematic runs |
| integrated jitter, 10 kHz to 60 MHz, mean of 8 seeds (ps rms) | 0.423 | 0.514 | 0.473 | ≤ 1.5 at ss, stretch 1.2 | model estimate |
| spread of the 8 seeds (ps rms) | 0.008 | 0.036 | 0.009 | | model estimate |
| the same jitter from the linear loop (ps rms) | 0.509 | 0.634 | 0.515 | | model estimate |
| reference spur, worst of f_ref/2, f_ref and 2 f_ref (dBc) | | −73.2 | | ≤ −45 | schematic |
| noisy cold starts locked | 16 of 16 | 16 of 16 | 16 of 16 | all | model |
| worst cold start, 512 noiseless and 16 noisy (µs) | 17.79 | 19.04 | 19.18 | ≤ 20 | model |

| jitter part, linear loop at ss (ps rms) | DCO white FM | DCO flicker FM | reference | TDC start | divider edge | TDC quantization | fine quantization |
|---|---|---|---|---|---|---|---|
| with the vbp filter | 0.125 | 0.118 | 0.103 | 0.021 | 0.044 | 0.594 | 0.086 |

The TDC's quantization, with the dither, is now most of the jitter. The time-domain mean lies
below the linear total because the dither settles into a pattern that is not white. Without
the filter the same bench gave −98.79 dBc/Hz at 1 MHz and 1.372 ps (spread 0.035 ps), of which
the DCO's flicker FM was 1.18 ps by the linear loop (commit 2bb4c75, edge terms then a bound of
0.1 ps). The DCO noise bench at its default codes gave −100.86 and −92.92 dBc/Hz at tt and ff
without the filter (`benches/dco_noise.sh` on commit 99b4136, schematic). The stretch row is
missed at ff by 2.0 dB, where the I1 sinks lead.

![Locked phase noise by source at ss, linear loop model](notes/phase_noise_ss.png)

## Drawn fine bank

`dco_fine` (the degenerated pair, its I1 sinks, the 255 cells with their decoder and hold
ladder, and the fixed Cs) is drawn by `layout/dco_fine.py` into `build/gds/dco_fine.gds`
(`make layout`). The outline is 121 × 211 µm, 25,638 µm². The pair and Cs are symmetric about
the axis between ta and tb, the MIM units of the groups are interleaved, and the decoder sits
away from the pair behind its own guard ring. The coil stays a pi model outside the cell.

![Layout of dco_fine](dco_fine_layout.png)

The configuration `signoff/dco_fine.toml` (kind analog) checks it with Magic's full DRC rules
and the kit's KLayout deck sky130A_mr.drc, LVS in netgen (611 devices and 24 ports) and
extraction (capacitance only, 1290 fF of wiring). Its row fine_step_drawn (at most 50 kHz) comes
from the `admittance` bench, which forces ta and tb with the oscillator's swing and common mode
at fine codes 0 and 255 at both tank frequencies over the I1 DAC's range and converts the change
of capacitance to an average step with the coil's tank capacitance.

| figure | tt | ss | ff | kind |
|---|---|---|---|---|
| largest average fine step, I1 codes 1 to 63 (kHz) | 36.50 | 38.26 | 34.89 | extracted |
| the same on the schematic (kHz) | 45.44 | 50.83 | 41.86 | schematic |
| average step at 3.84 GHz and I1 code 32 (kHz) | 28.13 | 27.87 | 27.13 | extracted |
| the same on the schematic (kHz) | 38.34 | 39.93 | 35.03 | schematic |
| fine range at 3.84 GHz and I1 code 32, 255 steps (MHz) | 7.17 | 7.11 | 6.92 | extracted |
| wiring capacitance on ta and tb (fF) | 39.98, 39.90 | | | extracted |
| capacitance added across the tank at code 128, I1 = 2.5 mA, 3.84 GHz (fF) | 39.6 | | | extracted less schematic |

The steps are from `signoff run signoff/dco_fine.toml -j 1` on commit a101059 (extracted) and
`bash benches/admittance.sh CORNER` on the schematic cell. The added capacitance is from
`benches/dco_fine_extracted_tb.sp` at tt (+18.07 fF extracted against −21.53 fF on the
schematic), about 3.3% of the tank, which lowers the tank by about 1.7%. The extracted steps
are 0.54 to 0.84 of the schematic's, lowest at I1 code 1.

The drawn bank's binary groups are not binary-weighted, because each group's wiring stays on
the bank when the group is off, so its steps at the 16-code boundaries are several mean steps.
The group-boundary figures under Results are the schematic bank's.

The layout fault `tests/faults/layout_unit_via.patch` leaves out the via onto the top plate of
each plate's first MIM unit; LVS of the patched layout counts 79 MIM capacitors against the
schematic's 39 and refuses it (`signoff run signoff/dco_fine.toml --only lvs` on a patched clone
of commit 476f932, extracted), and the faults check of the CI run of 13aa30c catches it.

## Logic

`adpll_ctrl` (`rtl/`) goes through the stock OpenROAD flow for sky130hd (`make flow`,
`flow/config.mk`, `flow/adpll_ctrl.sdc`), at 120 MHz with every register of the reference
domain on the falling edge. The routed run of commit 10a141e (flow notes), timed on the flow's
extraction at the slow corner (ss, 100 °C, 1.60 V) and the fast corner (ff, −40 °C, 1.95 V)
with a 5% derate:

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack (ns) | −14.32 | −0.43 | ≥ 0 |
| worst hold slack (ns) | 0.156 | 0.082 | ≥ 0 |
| hold slack of the TDC word (ns) | 0.156 | 1.245 | |
| routing violations | 0 | | 0 |
| logic cells, cell area (µm²) | 32,676, 236,272 | | |
| core area (µm²) | 471,062 | | |

Setup misses at the slow corner: a period there holds about 16 standard cells, and the filter's
update needs one wide add more than its two periods hold, while the calibration's paths hold two
to four adds in a period (design review Q-3, flow notes). The logic's power is not given yet: the
flow's report takes OpenSTA's default activity on every input (523 mW at tt), and no activity
from a locked run is written, so the power row's 25.1 to 26.7 mW is the transistor part alone.

## Blocks

Schematic figures of each block on its own bench, with the run that made them. Each bench is
run with `benches/run.sh BENCH CORNER` unless another run is named. The DCO rows from
`dco_tb.sp` were made on the first fine bank, before the coarse plates and vbp were changed to
settle after start-up (DCO notes), and were not run again.
The iref and buf_cml rows were made before vbn took its own branch and the buffer's gate bias
was lowered for the DCO's settling (DCO notes), and were not run again. The TDC rows are of the
38-stage line with the TSPC flop and the later reset, on commit a8287d4.

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| DCO | coarse band (GHz) | 3.38 to 4.25 | 3.17 to 4.04 | 3.63 to 4.47 | `dco_band_tb.sp` |
| DCO | fine range R at I1 code 28, the 3.84 GHz band (MHz) | 7.15 | 7.80 | 6.48 | model bench law runs, commit c53a563 |
| DCO | Kdco between codes 64 and 192 at I1 code 28 (kHz a code) | 27.6 | 31.5 | 27.1 | model bench law runs, commit c53a563 |
| DCO | coarse step at 3.84 GHz (MHz) | 1.73 | 2.15 | 1.34 | `dco_tb.sp` |
| DCO | amplitude at 3.84 GHz, differential peak (V) | 0.81 | 0.77 | 0.84 | `dco_tb.sp` |
| DCO | Itop (mA) | 3.88 | 3.87 | 3.90 | `dco_tb.sp` |
| iref | PMOS and NMOS unit current (µA) | 47.3, 50.4 | 50.8, 53.6 | 45.3, 48.7 | `iref_tb.sp` |
| i1dac | I1 at code 0 and 63 (mA) | 1.36, 3.89 | 1.38, 3.90 | 1.35, 3.86 | `i1dac_tb.sp` |
| buf_cml | single-ended swing into the sampling switch (V) | 0.89 | 0.85 | 0.85 | `buf_cml_tb.sp` |
| buf_cml | power (mW) | 8.2 | 7.0 | 9.0 | `buf_cml_tb.sp` |
| tdc | step (ps) | 9.57 | 12.90 | 8.20 | `tdc_tb.sp` sweep |
| tdc | reset start after the falling edge, rearm margin before the rising edge (ns) | 2.55, 1.40 | 2.68, 1.22 | 2.13, 1.85 | `tdc_tb.sp points=4 missing=2` |
| tdc | ones before, at and after a missing stop edge in lock | 16, 38, 16 | 16, 38, 16 | 16, 38, 16 | `tdc_tb.sp points=4 missing=2` |
| ref_buf and tdc | dither span (steps) and widest gap between dithered thresholds (step) | 1.32, 0.174 | 1.13, 0.147 | 1.39, 0.192 | `tdc_dither_tb.sp` |
| ref_buf | delay at dither code 0 and 7 (ps) | 130, 141 | 158, 169 | 107, 115 | `ref_buf_tb.sp` |
| tdc | stop delay at count 16 (ps) | 79.1 | 110.1 | 68.4 | `tdc_tb.sp` sweep |
| divider | division at N = 31 and 32 | 31.00, 32.00 | 31.00, 32.00 | 31.00, 32.00 | `div_tb.sp` |
| divider | input edge to feedback edge (ps) | 757 | 989 | 609 | `div_tb.sp` |
| retime | setup and hold margin, N = 32 (% of period) | 40.6, 38.2 | 39.8, 33.5 | 42.9, 39.8 | `div_retime_tb.sp` |
| counter | count for W = 8 at N = 32 | 128 | 128 | 128 | `counter_tb.sp` |

Both codes raise the frequency at every point run, and the DCO's highest tank voltage is
1.47 V (ff, coarse 511). The sizing comments in the cells quote the tables that
`make tables` writes into `build/tables/`.

## Known limits of this release

- The I1 DAC's top code does not reach the trim from 0.7 G* at tt, and it sources I1 into a
  1:1 mirror (design review P-3, P-8).
- The worst model cold start takes three retrims at every corner, because a gain reading
  scatters by about 2% rms (design review C-5).
- The reference buffer's dither step is 0.169 of a TDC step at tt, against the 1/8 that the
  logic adds back a code (design review E-5).
- The model and loop benches simulate the fine bank's schematic. The drawn bank adds about
  40 fF across the tank and gives 0.54 to 0.84 of the schematic's step. With it the fine gain
  at I1 code 62 is below the gain target at ss and only just reaches it at tt, so the I1 trim
  runs out of range, calibration ends in calfail at ss (and in some tt starts at N = 32), and
  the part as drawn does not lock at ss; re-centring the bands does not mend it.
- The transistor runs of the loop are noiseless and ten periods long after a phase step; they
  check lock, the step response and the agreement with the model, not settling from a cold
  start, which only the model covers.
- The coarse band does not cover 3.45 to 4.15 GHz at ss and ff, though both output
  frequencies are inside it (design review B-4).
- The first divider cell's modulus timing has little margin between tt and ff (design review
  B-3).

Every open item is listed in `signoff/pending` with its reason.
