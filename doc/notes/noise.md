# DCO phase noise

The DCO's phase noise is estimated in the linear time-variant picture of Hajimiri and Lee ("A
General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits,
1998). Every noise generator of the DCO and its bias is mapped to the currents it drives into the
nodes whose charge moves the phase, and the impulse sensitivity function (ISF) of each of those
nodes turns the current into phase. `benches/dco_noise.sh CORNER coarse=CODE i1code=CODE fine=CODE`
measures both at the given codes and prints the phase noise at 1 and 10 MHz, the flicker corner, the
ISF figures and its own CPU and wall time. Without codes it takes the N = 32 trim of the last CI run
(coarse 307, 421 and 150 and I1 code 24, 46 and 20 at tt, ss and ff, fine 128). The model bench runs
it at the coarse, fine and I1 codes that its calibration ends on at N = 32 and reports
`dco_pn_1mhz_dbc`, the figure of the stretch row `dco_phase_noise`.

| deck | circuit | run |
|---|---|---|
| `benches/dco_isf_tb.sp` | the DCO with iref, the I1 DAC, the output buffer with its sampling switches and wire load, and 35 fF a side for the divider (the load of `dco_start_tb.sp`) | transient at 5 ps, with the charge kicks and current steps of `kicks.spice` |
| `benches/dco_noise_tb.sp` | the same circuit, held at a point of the cycle | `.noise` of the current into each held node |

A figure that cannot be formed, a kicked run that gains or loses a cycle, a gap of more than 0.1
cycle between the phases of two kicks, or a check pair more than 5% from linear fails the bench.

## Impulse sensitivity

A short run of 30 ns at the same codes gives the frequency from which the kicks are placed. Two runs
of about 0.38 µs then go side by side at the loop deck's maximum step of 5 ps. The kicked run
carries triangular charge kicks of 10 fC and 10 ps. The reference run carries the same sources with
zero charge, so both runs break their steps at the same corners and keep the same time points. From
30 ns the kicks go into ta and into the degenerated pair's source sa (reached by its flattened name
`xdco.xfine.sa`) in turn, every 24 cycles and 1/40 of a cycle, so that each node gets 20 kicks over
one cycle.

The phase of a kick is its time after the last rising crossing of v(ta) − v(tb) in the reference
run, as a fraction of the period. Its phase shift is the kicked run's delay on the reference at the
end of its window, less the line fitted to that delay over the eight cycles before the kick and
carried to the same time, which keeps the slow creep of earlier kicks out. Crossing times come from
the cubic through the four samples around each crossing. A delay is a phase lag.

The ISF is normalised as Γ = q_max ∂φ/∂q with q_max = A/(ω0²L), where A is the differential peak
amplitude of the reference run and L = 1.52 nH is the coil's differential inductance. For a charge
into one side of an ideal tank this gives Γ = −½ sin φ, with an rms value of 0.354. The ISFs of tb
and sb are those of ta and sa half a cycle on.

The windows of the kicks end before the slow nodes (bias, plates, buffer) have settled, and that
slow part of the response sits almost wholly in the dc value of each curve. After the kicks a steady
current of 40 µA steps into ta, and 80 cycles later into sa as well. The change of frequency after
each step gives the dc value of that node's curve with everything settled, and each curve is moved
to it.

Linearity is checked with four pairs of kicks into ta, a quarter cycle apart, each of 10 fC and then
of 20 fC 24 whole cycles later. The pair with the largest shift is used, because on the slopes of
the curve a shift is small against the 0.01 ps that one reading can be off.

## Noise sources

ngspice's list of its analyses (section "Noise analysis") describes `.noise` as the spectral density
of an output about the DC operating point, taken as a stationary process, and ngspice has no
periodic noise analysis. In an oscillator the DC operating point is the balanced state without
swing, which has neither the cycle's bias nor a stable small-signal circuit, so `.noise` of the
free-running deck says nothing about the running DCO. The noise deck therefore holds ta, tb, sa and
sb with voltage sources at their values at one of 16 points over one cycle of the reference run, and
the centre tap ct through 1 kH, which sets its bias and leaves it free at every noise frequency.
Every device then sits at its bias of that point, and `.noise` gives the current of each generator
into each held node at 1 MHz, 10 MHz and the carrier. The current of every difference of two held
nodes gives the cross spectra. The pair's sources must be held as well as the tank, because Cs
carries the pair's current in the cycle and is open at DC.

BSIM4's `1overf` generator of each MOSFET is taken as flicker and its other generators as white. The
kit's resistors have a `thermal` and a `1overf` generator each. No nfet_g5v0d10v5 is in the deck, so
the kit's negative thermal noise of that device does not arise. A generator that reads negative or
not a number fails the bench.

## Phase noise

With g_n = Γ_n/q_max the sensitivity of node n and i_n the current of a generator into it,

ℒ(Δf) = (W + B(Δf) + F(Δf)) / (2 (2πΔf)²)

W is the cycle average of |Σ g_n i_n|² at the carrier, summed over the white generators, less the
part that meets the dc value of the sensitivity. B(Δf) and F(Δf) are the squares of the cycle
averages of Σ g_n i_n, read at the offset, for the white and the flicker generators, because one
slow source is modulated by the cycle and adds up in amplitude. For these the node that takes most
of a generator keeps one sign over the cycle, and the other nodes take their sign against it from
the cross spectra. The flicker corner is where F, taken as a power of the offset through its 1 and
10 MHz values, meets W + B(10 MHz).

The noise deck also carries 1 GΩ from the I1 diode to ground. Its thermal noise is a current into
I1, and through the same sensitivities it gives the pushing of I1 on the frequency
(`dco_i1_pushing_mhz_per_ma`). At tt this reads 13.7 MHz/mA. Two runs of `dco_isf_tb.sp` with no
kicks at I1 codes 22 and 26 (coarse 307, fine 128, 5 ps, schematic) ran at 3840.692 and 3842.881 MHz
between 40 and 60 ns, and an operating point of the I1 DAC into 0.76 V gave 2.181 and 2.337 mA at
those codes, which is 14.0 MHz/mA. At ff the same pair of runs at codes 18 and 22 (coarse 150) gave
3833.727 and 3836.365 MHz at 1.926 and 2.074 mA, 17.8 MHz/mA against 17.6 through the ISFs. The
pushing at ss (3.0 MHz/mA at code 46) was not checked in transient.

## Results

Schematic, `benches/dco_noise.sh CORNER` on commit 82df874 at the codes above:

| figure | tt | ss | ff |
|---|---|---|---|
| frequency at 5 ps (MHz) | 3841.81 | 3847.46 | 3835.07 |
| differential amplitude (V) | 0.750 | 0.823 | 0.752 |
| q_max (fC) | 847 | 927 | 852 |
| Γ of ta, largest, rms | 0.602, 0.380 | 0.597, 0.384 | 0.689, 0.400 |
| Γ of ta, dc from the step (from the kicks) | −0.064 (−0.048) | −0.049 (−0.017) | −0.098 (−0.093) |
| Γ of sa, rms | 0.132 | 0.099 | 0.155 |
| Γ of sa, dc from the step (from the kicks) | −0.077 (−0.059) | −0.022 (0.019) | −0.100 (−0.094) |
| linearity, 20 fC against 10 fC (%) | 1.03 | 2.41 | −1.83 |
| largest creep over the last 5 cycles of a window (% of the largest shift) | 0.48 | 1.08 | 0.51 |
| I1 pushing through the ISFs (MHz/mA) | 13.7 | 3.0 | 17.6 |
| ℒ at 1 MHz (dBc/Hz) | −100.9 | −97.9 | −92.9 |
| ℒ at 10 MHz (dBc/Hz) | −127.1 | −123.7 | −119.9 |
| white and flicker parts at 1 MHz (dBc/Hz) | −109.9, −101.4 | −105.7, −98.7 | −103.9, −93.3 |
| flicker corner (MHz) | 9.9 | 6.8 | 17.9 |
| CPU and wall time of the bench (s), beside other work | 475, 264 | 462, 254 | 491, 284 |

The model bench at tt (`MODEL_PARALLEL=2 bash benches/model.sh tt` on commit 7422160, schematic
law runs and noise bench, calibration in the model) trimmed N = 32 to coarse 307, fine 100 and I1
code 24 and printed `dco_pn_1mhz_dbc = -99.00`, with −125.4 dBc/Hz at 10 MHz, a flicker corner of
10.7 MHz and an I1 pushing of 13.45 MHz/mA. Its noise bench took 459 CPU and 254 wall seconds
beside the cold-start sweep, and the whole bench 1551 and 904.

ℒ at 1 MHz by source (dBc/Hz), from the runs of the table:

| source | tt | ss | ff |
|---|---|---|---|
| main pair | −125.3 | −122.5 | −127.3 |
| degenerated pair | −122.1 | −120.2 | −124.0 |
| top source | −129.0 | −130.0 | −126.9 |
| I1 sinks and DAC | −117.0 | −125.2 | −114.7 |
| bias (iref) | −101.0 | −98.0 | −93.0 |
| fine bank | −149.4 | −145.5 | −152.3 |
| coarse bank | −131.5 | −130.5 | −133.7 |
| coil loss | −123.9 | −123.2 | −124.8 |
| buffer, loads and bench | −149.6 | −150.3 | −150.2 |
| total | −100.9 | −97.9 | −92.9 |

![Phase noise by source at tt](noise_tt.png)

The plot is `doc/notes/noise_plot.sh build/run/dco_noise-tt doc/notes/noise_tt.png` on the tt run
above. Each part is drawn as a power of the offset through its 1 and 10 MHz values.

The stretch row asks for −113 dBc/Hz at 1 MHz and the plan for −117. The DCO misses the stretch row
by 12 dB at tt, 15 dB at ss and 20 dB at ff, all of it from the bias. The other sources add up to
−114.5, −116.0 and −113.4 dBc/Hz at tt, ss and ff, which meets the stretch row but not the target,
and their white parts alone to −117.3 dBc/Hz at tt.

## Design failures met

### Bias flicker through I1 and Itop

Cause: iref's beta multiplier has a 4/0.5 µm diode (xmn1) and a 16/0.5 µm device (xmn2), whose
flicker sets vbn and, through the 8-unit vbp branch, vbp. vbp gates the DCO's top source and the I1
DAC, which mirror it up about tenfold with no filter between, and I1 pushes the tank by 14 MHz/mA at
tt. At 1 MHz at tt xmn1 alone gives over 80% of the bias term. The bias also dominates the white
part at 1 MHz through the same path.

Fix, not made with this bench because it changes cells: the DCO's bias must come about 20 dB quieter
at 1 MHz. A low-pass on the gate line of the top source and the I1 DAC (a series xhigh_po resistor
into the existing 3.2 pF) would do it, but vbp must settle within the loop's first reading after
start-up (DCO notes, "Tank drift after start-up"), so the resistor needs a bypass switch that is
closed through start-up and calibration. At a fixed current and W/L the flicker power of a
multiplier device falls as its area. The I1 sinks come next (−117 dBc/Hz at tt, about the target on
their own), so the diode and sinks of `dco_fine` need a longer channel or source degeneration as
well.

### Straight-line crossings

The first ISF runs read the crossing times by a straight line between samples. The delay then beat
with a period of about 16 cycles and 0.01 ps of amplitude, because the error depends on where the
crossing falls between two 5 ps samples and differs between the runs once their phases part. The
cubic through four samples removed it.

### Creep of earlier kicks

Read as a plain difference of delays before and after each kick, the phase shift carried the slow
creep of the kicks before it, and the 20 fC check read 3.6% from linear. The line fitted before each
kick keeps that creep out, and the check then read 0.9%.

### Check kicks on the slope

Compared with the sweep's curve at its own phase, the 20 fC check at tt read 7% from linear, because
a phase error of 0.01 cycle on a slope of 3 a cycle is 0.03 in Γ. Pairs of kicks at whole cycles
took its place. While their corners were rounded to the 5 ps grid, the two kicks of a pair sat up to
0.01 cycle apart, so the kicks now keep exact times. With two pairs a quarter cycle apart, both fell
on the slopes at ss, where a reading error of 0.01 ps is 6% of a shift, so there are now four pairs
and the one with the largest shift is used.

### Kicks piled onto one phase

At ff the tank runs at 3835.07 MHz. With kicks placed for 3.84 GHz, the error of 0.13% over the 32
cycles between two kicks of a node cancelled the planned advance of 1/24 cycle, and every kick of a
node fell on nearly the same phase. The kicks are now placed from the frequency of a short run at
the same codes.

### Tails at ff

With 16 cycles a kick, the creep of each kick at ff was still bending when the next one came, and
the line fitted before the next kick read the check 20% from linear even with exact times. With 24
cycles a kick and 20 kicks a node the check is within 5% at every corner.

### Sensitivity of the pair's sources

With ta and tb alone held in the noise run and kicked in the ISF run, the I1 pushing read 7.3 MHz/mA
against 14.0 from the two transients, because a current at sa reaches the tank through the
commutating pair and Cs, which the held tank nodes do not represent. Kicks into sa and holding sa
and sb brought it to 9.35 MHz/mA in a run before the current steps were added, and with the steps
for the dc part of each curve it read 14.06 on the bench of commit 9845e2a and 13.7 on that of
commit 82df874.

### Noise plots kept in memory

The noise run first kept every noise plot and was stopped at ngspice's data limit of about 10 GB
before its last points. Each plot is now written to a file and destroyed.

## Bias filter

The 8-unit vbp diode of iref (xmp3, 400 µA) sits on the inner node vbpdiode and reaches vbp, the
gate line of the DCO's top source and of the I1 DAC, through a high-resistance poly resistor. The
filter's capacitor is the 3.2 pF MIM that vbp already carried, returned to vdd, together with the
gates themselves, so a supply droop leaves the gate-source voltage of the top source and the DAC
where it was. An NMOS switch across the resistor is closed while the new input lock is low. In the
IP, lock is the controller's lock output (the node that the logic's bridge drives with 40 ps
edges), which is low from reset through start-up and the whole calibration, so every I1 change
settles on the diode as before and the filter acts only in lock. vbp sits 1.16 to 1.32 V below
vdd at tt, ss and ff, where a PMOS switch with its gate at vss does not conduct, so the switch is
an NMOS driven from lock through an inverter. A second NMOS with its source and drain on vbp is
driven the other way through a second inverter and takes back the switch's channel charge and gate
feedthrough as lock rises.

| device | size | reason |
|---|---|---|
| xfilter | sky130_fd_pr__res_high_po_0p69, l = 850 µm | 401, 477 and 337 kΩ at tt, ss and ff; with the gates, a corner of 55, 44 and 68 kHz |
| xcp | cap_mim_m3_1, 40 × 40 µm, vdd to vbp | the filter's capacitor with the gates, unchanged, so the bypassed node settles as before |
| xbypass | nfet_01v8, w = 20, l = 0.15 | 60, 106 and 28 Ω on at tt, ss and ff, a quarter of the diode's 430 Ω at ss |
| xdummy | nfet_01v8, w = 11, l = 0.15 | its width balances the bypass's charge at tt, ss and ff |
| xlockp, xlockn | pfet w = 4, nfet w = 2, l = 0.15 | the bypass's gate driver; sharp edges keep the dummy's share alike at every corner |
| xdrivep, xdriven | pfet w = 4, nfet w = 2, l = 0.15 | the dummy's driver, after the bypass's, so the dummy turns on once the bypass is off |

The resistor's thermal noise and the reference's noise reach the gates through the same low-pass,
so at 1 MHz their ratio is 4kTR against the reference's own density on vbp, which an unfiltered
`.noise` run at ss gives as 130 nV/√Hz (a deck not kept). The resistor was therefore sized on the
noise deck before the capacitor. With the ISF of the unfiltered run at ss, the existing
capacitor and the first cut of the switches (a 10 µm bypass), resistors of 200, 400 and 800 kΩ (nominal) gave a bias part of −118.7, −123.8 and
−128.5 dBc/Hz and totals of −114.2, −115.4 and −115.8 dBc/Hz against −116.1 from every other
source. 400 kΩ takes the total within 0.7 dB of the other sources. No capacitor was added, because
the bypassed node settles through the diode's 430 Ω into the same capacitance. The resistor is the
high-resistance poly that the cells already use, and not the kit's xhigh_po, whose body is a
voltage-dependent behavioural resistor. In a `.noise` run at ss (a deck not kept) 500 kΩ of
xhigh_po gave 1.9 nV/√Hz, the noise of its heads alone, against 102 nV/√Hz for the 477 kΩ of
high_po, so the noise bench would not see an xhigh_po filter's resistor.

The testbench `benches/iref_filter_tb.sp` loads vbp with the I1 DAC at code 46 into the fine cell's
diode and with the top source, its drain held at 1.1 V. It reads the bypass's resistance and the
filter's response from the diode's node to vbp, and raises lock at 40 ns with a 40 ps edge through
100 Ω for the step on vbp. Schematic, commit 99b4136:

| figure | tt | ss | ff |
|---|---|---|---|
| vbp below vdd (V) | 1.261 | 1.162 | 1.323 |
| bypass on (Ω) | 59.5 | 106.2 | 27.9 |
| corner (kHz) | 55.0 | 44.3 | 68.1 |
| τ (µs) | 2.90 | 3.59 | 2.34 |
| attenuation at 1 MHz (dB) | 25.2 | 27.1 | 23.4 |
| vbp less the diode's node with lock high (µV) | −0.7 | −215.9 | −0.6 |
| step on vbp as lock rises, 110 to 160 ns after the edge (µV) | −5.6 | +46.8 | −117 |
| step of the top source's current (%) | +0.004 | −0.025 | +0.089 |

The bench takes 1.9 to 2.3 CPU s and as much wall time at each corner.

### Phase noise

`benches/dco_noise.sh` holds lock high in its `.noise` deck, so the resistor is in circuit there,
and raises it at 20 ns in its transient runs, before the frequency run's window (24 to 30 ns) and the
first kick (30 ns). It lists the resistor, the switches and their drivers as their own source
(`vbp_filter`), apart from the rest of iref (`bias`). The resistor's generator
(`onoise_r.xiref.xfilter.x0.rbody_thermal`) is in every noise file, and at ss the largest
generator of the reference (xmn1) fell from −99.8 to −126.9 dBc/Hz, 27.1 dB, which is the filter's
attenuation at 1 MHz from the bench above.

Schematic, `benches/dco_noise.sh CORNER` at coarse 418, I1 code 46 and fine 155 at ss and at the
bench's own codes at tt (307, 24, 128) and ff (150, 20, 128). Before is commit 48c890f, after is
commit 99b4136.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ℒ at 1 MHz (dBc/Hz) | −100.86 | −114.19 | −98.79 | −115.41 | −92.92 | −111.32 |
| ℒ at 10 MHz (dBc/Hz) | −127.11 | −136.82 | −124.53 | −136.84 | −119.86 | −137.03 |
| white and flicker parts at 1 MHz (dBc/Hz) | −109.89, −101.44 | −117.09, −117.32 | −106.53, −99.59 | −116.58, −121.65 | −103.91, −93.28 | −116.28, −112.99 |
| flicker corner (kHz) | 9911 | 1007 | 6684 | 345 | 17920 | 2978 |
| I1 pushing through the ISFs (MHz/mA) | 13.70 | 13.62 | 3.16 | 3.05 | 17.64 | 17.42 |
| CPU and wall time of the bench (s) | 589, 323 | 542, 297 | 487, 264 | 464, 253 | 572, 331 | 611, 348 |

ℒ at 1 MHz by source after the change (dBc/Hz):

| source | tt | ss | ff |
|---|---|---|---|
| main pair | −125.22 | −122.52 | −127.26 |
| degenerated pair | −122.14 | −120.30 | −124.07 |
| top source | −129.04 | −130.01 | −126.90 |
| I1 sinks and DAC | −117.05 | −125.06 | −114.76 |
| bias (iref without the filter) | −126.47 | −125.97 | −116.49 |
| vbp filter (resistor, switches, drivers) | −130.42 | −128.08 | −122.01 |
| fine bank | −149.42 | −146.06 | −152.33 |
| coarse bank | −131.53 | −130.44 | −133.72 |
| coil loss | −123.86 | −123.26 | −124.84 |
| buffer, loads and bench | −149.59 | −150.31 | −150.19 |
| total | −114.19 | −115.41 | −111.32 |

The sources other than the bias and the filter add up to −114.6, −116.1 and −113.5 dBc/Hz at tt,
ss and ff. At ss the DCO now meets the stretch row's −113 dBc/Hz with 2.4 dB to spare, 16.6 dB
below the unfiltered figure. At tt it meets it by 1.2 dB, where the I1 sinks are the largest
source. At ff it misses by 1.7 dB, because the I1 sinks alone give −114.8 dBc/Hz there and the bias
part is still −116.5 dBc/Hz, the filter's corner being highest at ff (68 kHz) and the unfiltered
bias 6 dB worse than at ss. Neither row is met at ff without a quieter I1 sink.

### Start-up and calibration

The settle bench holds lock low, so the resistor is bypassed. Schematic, `benches/settle.sh
CORNER`, error from settled at 25 ns and drift from 25 to 60 ns (MHz), limit 0.1. Before is
commit 48c890f, after is commit 99b4136.

| I1 code | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| 8 | 0.006, −0.006 | 0.006, −0.006 | 0.054, −0.053 | 0.054, −0.053 | 0.004, −0.004 | 0.004, −0.004 |
| 28 | 0.000, 0.000 | −0.001, 0.001 | 0.015, −0.014 | 0.011, −0.010 | 0.005, −0.005 | 0.005, −0.005 |
| 48 | −0.000, 0.001 | −0.002, 0.002 | −0.041, 0.038 | −0.045, 0.044 | 0.012, −0.012 | 0.012, −0.009 |
| 62 | −0.002, −0.003 | −0.004, −0.004 | −0.038, 0.041 | −0.048, 0.054 | 0.006, −0.006 | 0.006, −0.006 |
| wall time (s) | 917 | 723 | 304 | 285 | 903 | 823 |

The ss runs ran three at a time, the tt and ff runs one at a time beside other work. Each run costs
about 120 to 290 CPU s.

### Lock rising in lock

`benches/lock_step.sh CORNER` runs `benches/dco_lock_tb.sp` twice side by side: the DCO with its
bias, the buffer into its sampling load, the divider running at N = 32 and the supply through
0.5 Ω, with lock raised at 40 ns with a 40 ps edge through 100 Ω, and the same deck with lock held
low and the same breakpoints. Each figure is the lock run less the held run, over windows of one
reference period; before the edge the two runs agree to the printed digit. Schematic, commit
99b4136, at the noise bench's codes:

| figure | tt | ss | ff |
|---|---|---|---|
| step, first period after the edge (kHz) | −4.11 | +2.35 | −23.91 |
| step, periods 2 to 12 after the edge (kHz) | −0.81 to −1.00 | +7.24 to +8.61 | −22.64 to −25.78 |
| step of vbp against the held run, last period (mV) | +0.005 | +0.067 | −0.112 |
| supply power after the edge, lock and held runs (mW) | 24.664, 24.664 | 25.368, 25.373 | 25.309, 25.300 |
| CPU s of the two runs, wall s of the bench | 317 + 318, 321 | 263 + 270, 273 | 306 + 303, 308 |

The step is complete within one reference period of the edge (at ff already in the first), once
the diode's node has taken back its share of the charge, and it then decays with the filter's τ
(2.3 to 3.6 µs) toward the value that the junctions' leakage leaves. At tt and ff that value is
the bypassed state, since the leakage offsets vbp by less than 1 µV. At ss it is not: with lock
high, the n+ junctions of the bypass and the dummy on vbp leak about 0.45 nA at 125 °C into the
477 kΩ, so vbp ends 0.216 mV below the diode's node. In the ss run vbp starts 0.073 mV above the
diode's node and falls by 0.085 µV/ns, which is (−0.216 − 0.073) mV over τ = 3.6 µs, so the tank
should move from +8 kHz to about −24 kHz from the bypassed state over some 15 µs (112 kHz/mV from
the step itself). That end value is carried from the run's slope, since the run ends 92 ns after
the edge. At ss every part of this is below the fine step of about 35 kHz. At ff the step is
−24 kHz, about 0.8 of the fine step there (28.8 to 29.9 kHz on average from the bank's
admittance). Neither reaches one fine step. A loop run with lock rising in it was not made.

The same lock deck with the unfiltered iref (commit 48c890f, lock port removed) drew 25.373 mW
at ss over the same window, so the filter draws no current. The inverters draw none at rest, and
`benches/iref_tb.sp` reads the same supply power with and without the filter (1.606, 1.632 and
1.618 mW at tt, ss and ff).

### Reference spur

Schematic, `benches/spur.sh ss 418 46 155 37.4e3` (the model bench's codes of N = 32 at ss and
its local Kdco). The spur deck now holds lock low for the start-up and raises it at 20 ns, 20 ns
before the first state is measured. Before is commit 48c890f, after is commit 99b4136.

| part (dBc) | f_ref/2 before, after | f_ref before, after | 2 f_ref before, after |
|---|---|---|---|
| divider | −112.1, −113.0 | −83.0, −83.0 | −79.7, −79.7 |
| code update | −73.8, −73.8 | −107.4, −107.2 | −116.9, −114.6 |
| supply | −109.1, −120.2 | −78.6, −77.5 | −87.9, −85.1 |
| amplitude sum of the parts | −73.6, −73.7 | −74.3, −73.6 | −76.8, −75.9 |
| all causes in one run | −73.9, −73.8 | −86.1, −83.6 | −83.7, −85.3 |

`spur_dbc` is −73.6 dBc after the change against −74.3 before and the row's −45 dBc. The supply
part at f_ref and 2 f_ref rose by 1.1 and 2.8 dB. A likely cause, not checked, is that the
diode no longer restores vbp's gate-source voltage during the 1 ns droop, so only the MIM's share
against vbp's capacitance to vss holds it. The bench took 650 CPU s
and 650 s of wall time before (runs one at a time) and 737 CPU s and 387 s after (two at a time).

### Design failures met

#### Bypass too narrow for the start-up

Cause: with a 10 µm bypass (214 Ω at ss) in series with the diode's 430 Ω, the settle bench at ss
read −0.068 MHz at 25 ns and a drift of 0.071 MHz at I1 code 62, against −0.038 and 0.041 without
the filter, within the limit but with half the margin gone.

Fix: 20 µm (106 Ω at ss) reads −0.048 and 0.054 at code 62 and takes code 48 back to −0.045 and
0.044. 40 µm read −0.041 and 0.048 at code 62 but doubles the charge that the dummy must cancel.

#### Dummy balance over the corners

Cause: with minimum-size drivers the 20 µm bypass's share of its charge changed with the corner,
and no dummy width balanced it everywhere. An 11.5 µm dummy left about −94, +3 and −227 µV on vbp 2 to 10 ns after
the edge at tt, ss and ff (a deck not kept, the filter bench's circuit).

Fix: 4/2 µm drivers give sharp edges, and an 11 µm dummy leaves −5.6, +46.8 and −117 µV in the
filter bench.

#### Leakage offset at 125 °C

Cause: with lock high the junctions on vbp leak into the resistor, and vbp sits 0.216 mV below the
diode's node at ss. Not fixed; it gives the slow drift after lock rises above. A two-finger bypass
with vbp on its shared drain, or a smaller dummy with a proportionally smaller bypass, would reduce
it at the cost of the start-up margin.

#### Measurement program does not build

Cause: on commit 48c890f `model/measure.cpp` does not compile, because `spur_dbc` lost its closing
brace in the merge of the jitter branch, so `make -C model` fails and the settle, spur and lock
benches cannot build `measure`. Fix, outside the repository: every run above used a `measure` built
into `build/bin` from a copy of `model/` with the brace restored. `model/` itself is unchanged.
