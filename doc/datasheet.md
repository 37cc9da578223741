# fantail-adpll datasheet

fantail-adpll is an integer-N all-digital PLL for SKY130 that makes the 3.72 or 3.84 GHz
sampling clock of an ADC from a 120 MHz reference (N = 31 or 32). It runs from 1.8 V ±5% over
−40 to 125 °C. The LC DCO is tuned coarsely by a 9-bit switched MIM bank and finely by a bank
at the sources of a degenerated cross-coupled pair, whose capacitance reaches the tank shrunk
by gm²/(2ω0C)². A 32-stage vernier TDC measures the phase of the retimed divider edge against
the reference, and a proportional-integral filter closes the loop at the reference rate.

Every figure below names the run that made it and says whether it is a schematic figure from
transistors or a model figure. This release is a first cut. Nothing is drawn yet, so no figure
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

After reset the controller holds the dividers in reset for the bias wait, loads the preset
coarse, fine and I1 codes from its registers, and releases the divider at a falling edge of the
reference. The first divider period is lengthened by the align count, and while the TDC then
reads saturated the feedback is slipped by one DCO cycle every third period with the filter
held. Acquisition runs the filter at four and then two times its gains for 96 periods each.
Lock is flagged after 64 consecutive periods with |e| ≤ 2, and eight consecutive saturated
periods in lock clear lock and set lol. Band search, refine, the gain measurement, the I1 trim
and the feedback-domain watchdog are not in this release.

The self-test gates the ripple counter on the first divider cell for W reference periods (8 to
255) and expects W·⌊N/2⌋ within one count.

## Results

RESULTS

## Blocks

BLOCKS

## Known limits of this release

LIMITS
