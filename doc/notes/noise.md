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
