# DCO

The DCO is a top-fed cross-coupled NMOS LC oscillator. A PMOS source at the coil centre tap
supplies a fixed current Itop, which sets the tank amplitude. Part of that current flows through
the main pair (`dco_core`) with grounded sources, and the rest, I1, flows through the
degenerated pair in `dco_fine`. The coarse bank (`dco_coarse`) switches MIM capacitance across
the tank. The fine bank sits between the sources of the degenerated pair, where its capacitance
Cs reaches the tank as a small negative capacitance of about I1²/(2ω0²CsA²). Both codes raise
the frequency as they increase, because a set bit removes a unit of capacitance.

The coil is not part of any cell. `top/dco.sp` holds it as a pi model, together with the `dco`
subcircuit that wires the coil and the three cells. The divider and buffer inputs are not part
of it, because the whole IP connects the real blocks.

## Tank

| element | value |
|---|---|
| coil | two coupled halves of 0.5 nH (k = 0.5), 1.52 nH differential |
| series loss | 1.62 Ω in each half |
| oxide and substrate | 40 fF in series with 600 Ω from each side to ground |
| coil Q | 10.0 at 3.8 GHz (AC of the coil alone) |
| bench load on ta and tb | 61 fF a side in the DCO benches, the divider's 35 fF and the buffer's 26 fF |
| centring capacitor | MIM 18.6 × 18.6 µm across the tank, in `dco_coarse` |

Every 10 fF a side lowers the band by about 0.2% (8 MHz, or 5 coarse codes). The results
below were taken with an earlier estimate of 40 fF a side, which is why the loop's presets at
tt are coarse 235 and 305 rather than 227 and 298. The loop's own fit
(`benches/dco_fit_tb.sp`) runs the DCO with the real iref, I1 DAC, divider and buffer.


## Core

The top source is 80 unit PMOS devices on vbp (nominally 4.0 mA, 3.88 mA measured at tt because
its drain sits near 1.0 V). The main pair is deliberately narrow (8/0.15 µm each). Its higher
gate voltage lifts the tank common mode to about 1.0 V, which gives the fine pair's current
sinks about 0.3 V of drain voltage. The degenerated pair uses nfet_01v8_lvt (80/0.15 µm each)
for the same reason.

## Coarse bank

The nine bits are binary weighted. Bit k holds 2^k tiles on each side of the tank in series
with an NMOS switch of 2^k identical 0.42/0.15 µm fingers. The LSB tile is a 1 × 1 µm MIM
(2.6 fF). Larger bits are 1 µm wide strips (bits 1 to 4) or repeated 32-tile strips (bits 5 to
8). This keeps the MIM edge term in proportion to the weight, so the steps stay monotonic when
the MIM width offset moves at the cap corners. The switch fingers use unshared diffusion for the
same reason. The plates between MIM and switch are tied to vss through xhigh_po resistors, so a
closed switch sees the full supply as gate drive. An open switch sees its plates swing about
0.3 V below ground, which the junctions tolerate. The resistor of bits 0 to 4 is 90 kΩ. Bits 5,
6, 7 and 8 use 36, 18, 9 and 4.5 kΩ, so that the plates have settled by the loop's first reading
at ss (see "Settling after start-up at ss" below). The lower resistors load the tank. At ss and
coarse code 416 the amplitude fell from 0.62, 0.77 and 0.84 V to 0.58, 0.74 and 0.81 V at I1
codes 8, 28 and 62, with the other changes of that section included.

Each coarse input drives one inverter whose output is the switch gate, so a low bit closes the
switch and puts the unit into the tank.

## Fine bank

Cs between the pair's sources sa and sb is a fixed MIM of 18.9 × 18.9 µm and a thermometer array
of 255 identical cells, each one 1 × 1 µm MIM tile on each source with a minimum switch between
the plates and an 88 kΩ hold from each plate to its source. The cells form binary groups of 1,
2, 4 and 8 on g0 to g3 and fifteen groups of 16 on g4 to g18, and a high group input takes its
cells out of Cs. The logic decodes the 8-bit code into the group inputs. The fine-bank notes give
the cell, the group form, the sizing of the fixed part and the measured steps. The I1 sinks are
mirrored from a diode-connected 400/0.5 µm NMOS on the i1 pin, half to each source.

The bank of the release before had 15 thermometer units of 4.2 × 4.2 µm MIM a side (4/0.15 µm
switches) decoded inside the cell from f9..f6, and two cap_var_lvt varactors (w = 1, l = 0.18,
vm = 25) whose wells sat on sa and sb, their gates fed from an R-2R ladder (25 kΩ units) on
f5..f0 that ran from 0.99 V down to 0.35 V. The varactor's span was about 0.8 of a unit at tt,
but over the band-tracking window its boundaries moved with the corner and reversed at ff, which
is why the bank was replaced (fine-bank notes).

## Ports and interface

| pin | cell | notes |
|---|---|---|
| ta, tb | all | tank, common mode about 1.0 V, highest voltage 1.27 to 1.40 V at the lock codes |
| ct | dco_core | coil centre tap |
| vbp | dco_core | gate of 80 unit PMOS devices (640/0.5 µm), about 2.7 pF of gate load on iref |
| c0..c8 | dco_coarse | one inverter gate each (0.42/0.84 µm for c0..c4, 1/2 µm for c5..c8) |
| g0..g18 | dco_fine | one inverter gate of n fingers each (0.42/0.84 µm a finger), n the group's cell count |
| i1 | dco_fine | diode input, 0.76 V at 2.5 mA, current flows in from the I1 DAC |

The fine group inputs and the coarse bits switch MIM units directly.

## Results

The figures below are schematic and were taken with the bank of the release before, with I1 =
2.5 mA from an ideal source and fine code 512 of its 10-bit word. Each
column of the first table is `benches/run.sh benches/dco_tb.sp CORNER coarse=CODE fine=512
i1=2.5m`, and the band table is `benches/run.sh benches/dco_band_tb.sp CORNER fine=512 i1=2.5m`,
which also finds the coarse codes nearest each output frequency. Frequency is taken over 30
cycles after 8 ns.

| figure | tt 3.72 | tt 3.84 | ss 3.72 | ss 3.84 | ff 3.72 | ff 3.84 |
|---|---|---|---|---|---|---|
| coarse code | 227 | 298 | 352 | 412 | 56 | 144 |
| frequency (GHz) | 3.7198 | 3.8408 | 3.7195 | 3.8413 | 3.7199 | 3.8404 |
| fine range R (MHz) | 10.44 | 9.51 | 11.66 | 9.63 | 10.06 | 9.32 |
| average fine step (kHz) | 10.2 | 9.3 | 11.4 | 9.4 | 9.8 | 9.1 |
| Kdco at mid code (kHz a code) | 10.0 | 9.1 | 11.5 | 9.5 | 9.5 | 8.8 |
| coarse step (MHz) | 1.70 | 1.73 | 2.00 | 2.15 | 1.20 | 1.34 |
| amplitude, differential peak (V) | 0.73 | 0.81 | 0.66 | 0.77 | 0.78 | 0.84 |
| highest tank voltage (V) | 1.33 | 1.36 | 1.35 | 1.40 | 1.27 | 1.30 |
| Itop (mA) | 3.88 | 3.88 | 3.86 | 3.87 | 3.90 | 3.90 |
| power (mW) | 7.11 | 7.12 | 6.70 | 6.71 | 7.53 | 7.54 |
| start-up to 90% (ns) | 2.97 | 2.87 | 3.51 | 3.14 | 2.95 | 2.60 |

| band | tt | ss | ff |
|---|---|---|---|
| coarse code 0 (GHz) | 3.381 | 3.171 | 3.634 |
| coarse code 511 (GHz) | 4.249 | 4.042 | 4.468 |
| coarse code nearest 3.72 GHz | 236 | 360 | 67 |
| coarse code nearest 3.84 GHz | 306 | 419 | 155 |
| coarse step there, 3.72 and 3.84 GHz (MHz) | 1.58, 1.72 | 2.01, 2.01 | 1.47, 1.57 |

The band table was run again after the plate and bias change of "Tank drift after start-up"
(`benches/dco_band_tb.sp` at each corner, schematic). The first table is from the bank before
that change and was not run again; the change moves the bands by one or two coarse codes.

Both signs are positive at every point run. At ss with coarse code 0 the amplitude falls to
0.28 V and start-up takes 8.1 ns, because the fully switched-in bank has a Q near 15. At ff with
coarse code 511 the highest tank voltage is 1.47 V, which is the largest seen.

Kdco is the slope between fine codes 256 and 768, which is the step the calibration uses. The
fine step is R/1023. Start-up is the time from the kick to 90% of the final amplitude. Power is
the DCO supply alone. The I1 branch (2.5 mA into the diode) is drawn by the I1 DAC and is not
included.

`benches/dco_fine_codes_tb.sp` checked the decoder and ladder of that bank at DC. At tt, ss and
ff every upper code switched exactly the expected units, and the ladder fell by 7.0 to 10.8 mV at
every lower step. The new bank has no decoder, and the bench still wires f0..f9.

### Largest I1 code

`benches/dco_start_tb.sp` starts the DCO from a 1 mA, 100 ps kick with the real iref, the I1 DAC
at code 63, the output buffer with the sampling switches and wire load on its outputs, and 35 fF
a side for the divider's input. The model bench runs it at its corner as `dco63` and fails when
the DCO does not reach 90% of its amplitude within 10 ns or keeps less than 0.6 V. Schematic,
5 ps step, fine code 512, amplitude and common mode from 14 to 20 ns:

| figure | tt | ss | ff |
|---|---|---|---|
| coarse code | 305 | 419 | 151 |
| differential amplitude (V) | 0.788 | 0.822 | 0.779 |
| start to 90% (ns) | 2.34 | 2.61 | 2.33 |
| tank common mode (V) | 0.783 | 0.840 | 0.729 |
| frequency (GHz) | 3.8555 | 3.8489 | 3.8610 |
| CPU (s) | 63 | 53 | 52 |

The deck drives vbn from iref. A DCO deck with the buffer and vbp alone from the stimulus leaves
vbn without a DC path, and at ss gmin stepping then fails on a singular matrix at vbn.

## Limits

The coarse range does not cover 3.45 to 4.15 GHz at ss and ff. MIM capacitance moves about
±11.5% between the cap corners, so covering both ends at both corners needs a switched range
of about 0.72 pF. Steps of 2 MHz at 3.84 GHz allow at most 1.19 fF a code, which is 0.61 pF over
511 codes. A tenth coarse bit, or a larger step where the bank is far from the output
frequencies, is needed. Both output frequencies are inside the band at every corner run.

I1 must stay below 0.7 Itop, which is 2.7 mA with this Itop. DAC codes above 33 exceed it,
and at code 62, where the logic bench trims a part at 0.7 G*, the main pair carries about
0.1 mA at tt. The DCO still starts at code 63 at every corner (see "Largest I1 code").

### I1 range study

For the DAC rework of design review P-3, `benches/dco_tb.sp` was run with the top source at
110 and at 120 units (5.4 and 5.8 mA at tt), I1 from an ideal source, fine code 512 and coarse
305, 419 and 151 (near 3.82 GHz at tt, ss and ff). These were runs of a copy of the cells with
only the top source changed, and the cells of this release keep 80 units. Kdco in kHz a code:

| I1 (mA) | tt, 110 units | ss, 110 units | ff, 110 units | tt, 120 units | ss, 120 units |
|---|---|---|---|---|---|
| 1.2 | 5.86 | 6.19 | 4.78 | | |
| 2.0 | 7.09 | 7.63 | 5.71 | | |
| 2.8 | 8.63 | 9.30 | 8.00 | | |
| 3.6 | 11.11 | | | | |
| 4.4 | 13.61 | 13.10 | 14.20 | 13.24 | 12.96 |
| 4.8 | 14.11 | | | | |
| 5.0 | | | | 14.49 | 13.99 |
| 5.2 | 14.06 | 13.44 | 14.25 | | |

The law is about I1^0.4 below 2 mA, where the amplitude still grows with I1 (0.63 V at 1.2 mA
at tt and 0.48 V at ss), and about I1^1.0 from 2.8 to 4.4 mA. With 110 units the gain stops
rising above about 4.5 mA, where the main pair is left with under 1 mA. With 120 units it
still rises to 5 mA. At 5.2 mA and 110 units every corner started within 2.35 ns and kept
1.07 V or more. Against the targets of 9.32, 12.15 and 7.67 kHz (N = 32), the 0.7 and
1.4 G* parts at tt need about 1.7 to 4.3 mA, 2.5:1, which a linear 6-bit DAC with 3% steps
covers only without margin. The segmented DAC of the review (D-1 to D-6) spans 3.5:1.

The I1 branch itself draws I1 from the supply (4.5 mW at 2.5 mA) on top of the 7.1 mW of the
DCO, against 0.5 mW budgeted for iref and the I1 DAC together. A DAC that delivers a fraction
of I1 into a smaller diode would remove most of it.

The amplitude falls towards the bottom of the band, because the bank loss grows as units are
switched in. It is 0.28 V at ss with coarse code 0, so the divider must be checked at that
swing. A wider coarse switch raises the bank Q but costs switched range.

## Design notes

### Coarse switches without gate drive

The first bank held the switch plates at the tank common mode through resistors, with lvt
switches. With the source near 1.0 V and the body at ground, body effect left the closed
switches with little overdrive. The bank gave much less capacitance than drawn, and the
oscillator ran in a parasitic mode at 7 GHz with 0.2 V of swing. The plates now go to ground
through 90 kΩ and the switches are nfet_01v8 with full gate drive.

### Varactor control at a low impedance

With the varactor gates held by an ideal source, the LSB tuning was not monotonic. The varactors
then act as capacitance from each source to ground, and single-ended capacitance at the sources
raises the frequency while differential Cs lowers it. The ladder output impedance of about
9 kΩ isolates the even-mode current. The same test showed that long varactor fingers
(l = 0.5 µm) have a Q near 2 at 3.8 GHz, so the fingers are now 0.18 µm long.

### Fine sinks in triode

With a wide main pair (20 µm) the tank common mode sat at 0.75 V and the pair's sources at
0.06 to 0.15 V, which left the I1 sinks in triode. Narrowing the main pair to 8 µm and using lvt
devices in the degenerated pair lifted the sources to about 0.33 V.

### Fine range too wide

The first fine bank gave R = 16 MHz at tt with I1 = 2.5 mA. The fixed part of Cs was enlarged
from 0.32 to 0.46 pF, which brought R to 10 MHz.

### Operating point failure in the varactor model

The first Newton pass of the operating point evaluates the varactor's log(cosh()) at a
hundred volts and prints an error, which `benches/run.sh` treats as fatal. The DCO benches set
`noopiter`, so the operating point starts with gmin stepping.

### Load estimate counted twice

The first whole-IP run kept the 40 fF estimate inside the `dco` subcircuit while the real
divider and buffer were also connected. The DCO ran 49 MHz below the fitted frequency, beyond
the fine range, and the loop could not pull in. The estimate left `top/dco.sp` and now sits in
the DCO benches only.

### Tank drift after start-up

The loop bench at tt and N = 32 failed in CI because the tank kept climbing 0.1 to 0.17 MHz a
reference period for the whole run, about as fast as the loop corrects a 10-step phase step.
Runs of `benches/dco_fit_tb.sp` at tt (coarse 307, fine 415, I1 code 28, divider released at
22.09 ns, 60 to 120 ns long, schematic) found two causes:

- The plates of coarse bits 6 to 8 were held through 90 kΩ against 147 to 586 fF of MIM, time
  constants of 13 to 53 ns, and the open switches' junctions rectify the swing, so the plates
  crept for about 100 ns. With 45, 22 and 11 kΩ the late part of the drift halved (0.08 to
  0.04 MHz a period between 80 and 120 ns). Biasing the open plates at vdd/2 through a switched
  inverter was tried as well and was worse (0.3 MHz a period): the 125 kΩ divider that made
  vdd/2 recharged every plate's MIM with a time constant of over 100 ns.
- The DCO's top source and the I1 DAC hang about 9 pF of gate on vbp, which was the 50 µA diode
  inside the beta multiplier. The tank's start-up pulled vbp down 7 mV and the multiplier's
  positive feedback loop brought it back over some 60 ns. With vbp and vbn held by ideal
  sources the tank settled within 0.03 MHz a period by 30 ns. vbp now comes from an 8-unit
  diode on its own NMOS mirror (400 µA), outside the multiplier (see the bias notes).

With both changes the same run settles within 0.08 and then 0.03 MHz a period after 33 ns and
stays within 0.03 MHz to 60 ns. Both changes move the bands, so the loop bench's presets were
chosen again by fit runs at fine code 512 (coarse 236 and 305 at tt, 360 and 419 at ss, 65 and
150 at ff, for 3.72 and 3.84 GHz), which put every lock code between 451 and 551.

### Settling after start-up at ss

At ss the tank still moved by up to 1.2 MHz at 25 ns, where the loop takes its first TDC
reading, and came within 0.1 MHz of its final frequency only from 35 to 48 ns. Runs of the fit deck
with the loop's own start (codes, I1 and div_rst stepping from zero 31 ps into the run, the
divider released at 22.09 ns, coarse 416, fine 512, schematic, 5 ps step) found three groups of
slow nodes. Their deviations decayed with the time constants below.

| node | deviation at 25 ns, I1 code 8 | time constant at ss |
|---|---|---|
| open coarse plates, bits 5, 7 and 8 | +37, +22 and +12 mV | 9 to 11 ns |
| buffer gates and vcm | +43 and +103 mV at the gates, +35 mV at vcm | 14 to 20 ns |
| vbn and vbp | +1.4 and −2.3 mV | 14 to 16 ns |

The tank's common mode at the operating point is not the common mode of the running oscillator,
which is 1.17 V at I1 code 8 and 0.84 V at code 62. The step as the tank starts reaches the
coarse plates through their MIM and the buffer gates through their coupling capacitors. The
switches of the set coarse bits, opening 31 ps into the run, inject charge that pulls their
plates down by about 0.1 V. Each node then leaks back through its bias resistor, and an open
plate's junction capacitance follows its voltage. The sign and size of the tank's error
therefore change with I1 (+1.2 MHz at code 8, near zero at code 28, −0.5 MHz at code 62 at
25 ns). The start also moved vbn by about 5 mV, and the beta multiplier took some 40 ns to
recover.

The plate resistors of bits 5 to 8 were cut to 0.4 of their values, the buffer's gate resistors
from 51 to about 7.5 kΩ and its vcm divider from 26 and 71 to about 5 and 14 kΩ, which brings
its common-mode time constant near 5 ns, and vbn now comes from an 8-unit diode outside the
multiplier (bias notes). The changes were tried in turn at ss and I1 code 8. With the vbn
branch alone, vbp and vbn were within 0.3 mV by 10 ns, but the tank was still 1.04 MHz off at
25 ns, and with the buffer change added 0.94 MHz, so the plates were the largest term. On the
release's cells, a start with the tank's common mode set to its running value by `.ic` (and the
plates and buffer nodes at their settled values) left −0.5 MHz at 25 ns, which is the charge
injected by the opening switches. Initial conditions taken at the operating point cannot hold
that charge, because the loop's codes step only after it, so the plates were made faster.

`benches/settle.sh CORNER [I1 CODES]` runs `benches/dco_settle_tb.sp` with the loop's own start
and prints the frequency error at 25 ns and the drift from 25 to 60 ns, each taken in windows of
one reference period (8.33 ns) so that the divider's load averages out, against the window from
60 to 68.3 ns. It fails above 0.1 MHz. Schematic, 5 ps step, coarse 305, 416 and 151 at tt, ss
and ff, fine 512:

| corner | I1 code | settled (MHz) | error at 25 ns (MHz) | drift 25 to 60 ns (MHz) |
|---|---|---|---|---|
| tt | 8 | 3830.79 | 0.006 | −0.005 |
| tt | 28 | 3842.82 | 0.001 | 0.005 |
| tt | 48 | 3852.54 | −0.005 | 0.003 |
| tt | 62 | 3855.33 | 0.000 | 0.001 |
| ss | 8 | 3827.14 | 0.052 | −0.052 |
| ss | 28 | 3835.77 | 0.020 | −0.021 |
| ss | 48 | 3841.35 | −0.042 | 0.042 |
| ss | 62 | 3841.80 | −0.045 | 0.043 |
| ff | 8 | 3830.26 | 0.003 | −0.004 |
| ff | 28 | 3843.50 | 0.007 | −0.009 |
| ff | 48 | 3855.73 | 0.007 | −0.007 |
| ff | 62 | 3860.99 | 0.007 | −0.001 |

That table was made on the first fine bank (fine 512 of its 10-bit word). On the bank of
identical cells (commit 875fae2, whose cells are those of d470446; fine 128, coarse 305, 416
and 151, 2 runs side by side, schematic, 5 ps step):

| corner | I1 code | settled (MHz) | error at 25 ns (MHz) | drift 25 to 60 ns (MHz) | CPU (s) |
|---|---|---|---|---|---|
| tt | 8 | 3826.07 | 0.006 | −0.006 | 259 |
| tt | 28 | 3839.33 | 0.000 | 0.000 | 282 |
| tt | 48 | 3848.28 | −0.000 | 0.001 | 265 |
| tt | 62 | 3849.99 | −0.002 | −0.003 | 274 |
| ss | 8 | 3820.72 | 0.054 | −0.053 | 228 |
| ss | 28 | 3830.01 | 0.015 | −0.014 | 258 |
| ss | 48 | 3835.47 | −0.041 | 0.038 | 230 |
| ss | 62 | 3835.56 | −0.038 | 0.041 | 251 |
| ff | 8 | 3827.46 | 0.004 | −0.004 | 280 |
| ff | 28 | 3841.54 | 0.005 | −0.005 | 246 |
| ff | 48 | 3852.04 | 0.012 | −0.012 | 335 |
| ff | 62 | 3855.70 | 0.006 | −0.006 | 326 |

Every point is within 0.054 MHz of settled at 25 ns. The runs on the first bank took 470 to 670
CPU seconds each. On the release's cells the same start at ss came within
0.1 MHz of the final frequency, in windows of one reference period, only in the windows from
47.5, 22.5, 40 and 35 ns on at I1 codes 8, 28, 48 and 62, so the controller's bias wait then
needed 6 reference periods. With the changes the window from 25 ns is within 0.06 MHz at every
corner and code run, which the wait of 4 periods covers.


### Phase noise set by the bias's flicker (open)

The DCO noise bench on branch noise (commit 0239a86, impulse sensitivity from charge kicks and
`.noise` at 16 bias points of the cycle, schematic) gives −100.9, −97.9 and −92.9 dBc/Hz at
1 MHz at tt, ss and ff at the N = 32 trim, against the stretch target of −113. The flicker of the
iref beta multiplier on vbp reaches the top source and I1 unfiltered; the other sources give
−114.5, −116.0 and −113.4 dBc/Hz. A low-pass filter on vbp, bypassed during start-up and
calibration, and quieter I1 sinks are the fixes (design review W-5).
