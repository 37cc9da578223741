# fantail-adpll datasheet

fantail-adpll is an integer-N all-digital PLL for SKY130 that makes the 3.72 or 3.84 GHz
sampling clock of an ADC from a 120 MHz reference (N = 31 or 32). It runs from 1.8 V ±5% over
−40 to 125 °C. The LC DCO is tuned coarsely by a 9-bit switched MIM bank and finely by a bank
at the sources of a degenerated cross-coupled pair, whose capacitance reaches the tank shrunk
by gm²/(2ω0C)². A 38-stage vernier TDC measures the phase of the retimed divider edge against
the reference, and a proportional-integral filter closes the loop at the reference rate.

Every figure below names the run that made it and says whether it is a schematic figure from
transistors or a model figure. Nothing is drawn yet, so no figure
is from an extracted layout.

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
periods each. With the integrator's code inside 384 to 639, the gain is then read by stepping the fine code
±256 every 8 periods with the filter held and fitting a least-squares slope over 128 dithered
readings. The reading is referred to mid-code through the bank's curvature (a page 1
register), and while it is more than 5% from its target the I1 code is retrimmed by (G*/G)^(1/k) and the sequence from align
runs again, at most three times. Lock is flagged after 64 consecutive periods with |e| ≤ 2. In
lock, band tracking moves the coarse code by one when the integrator's code leaves 384 to 639,
and offsets the integrator by the band step measured at calibration.

Loss of lock is flagged when the reference stops (a watchdog on feedback edges) or after eight
consecutive saturated readings, and lol stays set until it is cleared through the register
port. calfail is set for a count of zero, a search that ends at either end of the coarse range,
a retrim that asks for more I1 than code 62 or less than code 1 gives, an acquisition time-out
or the slip limit, and its cause can be read back. The manual bit skips calibration and starts from the register codes.

The TDC start is delayed by d·Δ/8, where d is a pseudo-random 3-bit code from the controller,
and the decode adds d/8 back, so the error is carried in eighths of a step and the TDC has no
dead zone in lock.

The self-test gates the ripple counter on the first divider cell for W reference periods (8 to
255) and expects W·⌊N/2⌋ within one count.

## Results

Figures of the model bench in the CI run of commit f35d142, whose circuits, logic and model are
those of this release. The oscillator and TDC figures come from schematic runs at the corner,
and the loop figures from the C++ model fitted to them.

| figure | tt | ss | ff | limit | kind |
|---|---|---|---|---|---|
| trim exponent k (R ∝ I1^k) | 0.81 | 0.61 | 1.11 | | schematic |
| trimmed I1 code, N = 31 and 32 | 17, 28 | 19, 42 | 16, 20 | 1 to 62 | model |
| band overlap at 3.72 and 3.84 GHz (% of R) | 79.2, 80.8 | 82.9, 83.2 | 81.6, 79.1 | ≥ 30 | schematic |
| average fine step (kHz) | 10.1, 10.7 | 12.5, 13.2 | FFSTEP | ≤ 50 | schematic |
| TDC step (ps) | 9.53 | 12.42 | 7.84 | ≤ 15 | schematic |
| bandwidth after trim (MHz) | 0.88 to 1.13 | 0.90 to 1.06 | 0.87 to 1.08 | 0.75 to 1.25 | model |
| peaking after trim (dB) | 0.79 | 0.77 | 0.79 | ≤ 1 | model |
| worst of 512 cold starts to lock (µs) | 16.70 | 18.93 | 19.18 | ≤ 20 | model |
| retrims of the worst start | 3 | 3 | 3 | | model |
| dead oscillator ends in calfail, 512 starts | yes | yes | yes | yes | model |
| DCO at I1 code 63, amplitude (V) and start (ns) | 0.788, 2.34 | 0.822, 2.61 | 0.779, 2.33 | ≥ 0.6, ≤ 10 | schematic |
| largest drift of a law or overlap run (MHz) | 0.024 | 0.065 | 0.069 | ≤ 0.1 | schematic |

The bandwidth and peaking are taken at both N and at both ends of the band-tracking window
(fine 384 and 639). The cold starts are 512 a corner: every 32nd coarse code, four divider
releases, four target positions across a coarse step and both N, and a start that does not lock
counts as the whole run. The logic bench at tt gives lol 51 reference periods after the
reference stops, and its 15 cases pass. The part at 0.7 G* before trim ends at I1 code 59 on the
tt fit of this release, beyond the codes that the model's law was fitted at.

The transistor runs of the loop (`benches/loop.sh`, the whole IP on the schematic with the
logic in Icarus through d_cosim) start in lock at the band and I1 code that the model's
calibration ends on at that corner and N, and are compared with the model on a phase step of
ten TDC steps after four periods. LOOPDATASHEET The design notes on closing the loop give every
figure. The runs are noiseless, so their phase error is no measure of random jitter.

LOOPTABLE

## Blocks

Schematic figures of each block on its own bench, with the run that made them. Each bench is
run with `benches/run.sh BENCH CORNER`. The DCO rows from `dco_tb.sp` were made before the
coarse plates and vbp were changed to settle after start-up (DCO notes) and were not run again.
The iref and buf_cml rows were made before vbn took its own branch and the buffer's gate bias
was lowered for the DCO's settling (DCO notes), and were not run again. The TDC rows are of the
32-stage line except the dither gap at ff, which is of the 38-stage line of this release.

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| DCO | coarse band (GHz) | 3.38 to 4.25 | 3.17 to 4.04 | 3.63 to 4.47 | `dco_band_tb.sp` |
| DCO | fine range R at 3.84 GHz, I1 = 2.5 mA (MHz) | 9.51 | 9.63 | 9.32 | `dco_tb.sp` |
| DCO | Kdco at mid code, 3.84 GHz (kHz a code) | 9.14 | 9.53 | 8.81 | `dco_tb.sp` |
| DCO | fine boundary steps in the tracking window, 448 to 576 (local mean steps; negative is a reversal), I1 code 28, 42 and 20 | 9.5 to 14.0 | 26.9 to 29.0 | −13.3 to −4.5 | `fine_window.sh` |
| DCO | coarse step at 3.84 GHz (MHz) | 1.73 | 2.15 | 1.34 | `dco_tb.sp` |
| DCO | amplitude at 3.84 GHz, differential peak (V) | 0.81 | 0.77 | 0.84 | `dco_tb.sp` |
| DCO | Itop (mA) | 3.88 | 3.87 | 3.90 | `dco_tb.sp` |
| iref | PMOS and NMOS unit current (µA) | 47.3, 50.4 | 50.8, 53.6 | 45.3, 48.7 | `iref_tb.sp` |
| i1dac | I1 at code 0 and 63 (mA) | 1.36, 3.89 | 1.38, 3.90 | 1.35, 3.86 | `i1dac_tb.sp` |
| buf_cml | single-ended swing into the sampling switch (V) | 0.89 | 0.85 | 0.85 | `buf_cml_tb.sp` |
| buf_cml | power (mW) | 8.2 | 7.0 | 9.0 | `buf_cml_tb.sp` |
| tdc | step (ps) | 9.72 | 13.24 | 7.90 | `tdc_tb.sp` sweep |
| ref_buf and tdc | dither span (steps) and widest gap between dithered thresholds (step) | 1.27, 0.169 | 1.09, 0.143 | 1.33, 0.189 | `tdc_dither_tb.sp` |
| ref_buf | delay at dither code 0 and 7 (ps) | 130, 141 | 158, 169 | 107, 115 | `ref_buf_tb.sp` |
| tdc | stop delay at count 16 (ps) | 174 | 257 | 133 | `tdc_tb.sp` sweep |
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
- The fine bank steps by many mean steps at its upper-unit boundaries, and the bandwidth and
  peaking come from the bank's smooth law, not from the bank as measured (design review C-2,
  C-9, C-12).
- The loop bench reads the calibration's codes from `benches/loop_codes.txt`, made by the same
  calibration pass at every corner, because a pass in each of its six runs takes CI past its
  time.
- The loop gain follows the bank's local slope across the tracking window, so the bandwidth
  moves between 0.88 and 1.13 MHz across it, because Kp and Ki are not scheduled on the code
  (review G-2).
- The transistor runs of the loop are noiseless and ten periods long after a phase step; they
  check lock, the step response and the agreement with the model, not settling from a cold
  start, which only the model covers.
- No phase noise, jitter or spur figure exists yet.
- The coarse band does not cover 3.45 to 4.15 GHz at ss and ff, though both output
  frequencies are inside it (design review B-4).
- The first divider cell's modulus timing has little margin between tt and ff (design review
  B-3).

Every open item is listed in `signoff/pending` with its reason.
