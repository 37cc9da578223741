# CML output buffer

The buffer is one differential pair of nfet_01v8_lvt (w=20 l=0.15) with 220 ohm loads of high-resistance poly (sky130_fd_pr__res_high_po_5p73, l=2.6) and a tail of 90 unit NMOS (w=360 l=0.5) on vbn, which sinks 4.5 mA at tt. Its inputs connect straight to the tank nodes. Inside the cell each gate is AC coupled through a 200 fF MIM and biased through about 7.5 kohm of xhigh poly (l=1) from a common node (vcm) at 0.73 vdd, about 1.31 V at tt. A divider of about 5 and 14 kohm sets vcm and draws about 90 uA, and 200 fF of MIM holds vcm against the tank's common-mode ripple. The coupling network passes about 0.87 of the tank swing to the gates, and its high-pass corner is near 95 MHz.

The bias network was first 51 kohm from each gate and a divider of 26 and 71 kohm, with a corner near 14 MHz. The tank's common mode moves by up to 0.3 V as it starts, the coupling capacitors carried that step onto the gates, and at ss it leaked away with a time constant of 14 to 20 ns, which moved the tank's frequency during the loop's first readings (see "Settling after start-up at ss" in the DCO notes). The smaller resistors bring the common-mode time constant near 5 ns and load each tank node with about 7.5 kohm. The results table below is from the first network and was not run again.

The gate bias sits higher than the tank's 0.8 V so that the tail keeps about 0.33 V of vds at the crossing point. The pair switches fully with the tank's 0.8 V peak differential, and the outputs swing between about 1.74 and 0.85 V at tt (outp follows inp). The bottom plate of each coupling MIM should face the gate in layout to keep its parasitic off the tank. The kit model of the MIM has no plate parasitic, so that load is not in these figures.

| port | direction | function |
|---|---|---|
| inp, inn | input | tank nodes, 0.8 V DC, 0.8 V peak differential |
| outp, outn | output | to the sampling switch gates |
| vbn | input | unit NMOS gate bias from iref |
| vdd | supply | 1.8 V |
| vss | supply | ground |

## Testbench

`benches/buf_cml_tb.sp` drives each input from a 3.84 GHz sine of 0.4 V peak on 0.8 V through 100 ohm, which stands for the tank. Each output is loaded with the gate of an nfet_01v8 of w=40 l=0.15, source and drain at vss, and 50 fF of wire. vbn comes from a diode-connected unit NMOS fed by an ideal current (`iunit`, 50 uA unless set).

The measurements are taken over six cycles after six cycles of settling. `swing_se_v` is the peak-to-peak voltage at outp. `power_mw` is the average supply current times vdd and includes the vcm divider. `cin_ff` is the input capacitance of one side at the fundamental, taken from the quadrature part of the pin current in the transient. `cin_small_ff` is the same from an AC analysis at the balanced bias point. `delay_ps` is the time from the differential input crossing to the differential output crossing. A check of the capacitance measurement with a 50 fF capacitor in place of the buffer read 50.05 fF in transient and 50 fF in AC.

## Results

| corner | iunit (uA) | swing_se_v | power_mw | cin_ff | cin_small_ff | delay_ps |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 50 | 0.887 | 8.20 | 26.2 | 27.0 | 21.0 |
| ss, 1.71 V, 125 C | 50 | 0.851 | 7.03 | 25.9 | 26.5 | 24.6 |
| ff, 1.89 V, -40 C | 50 | 0.846 | 8.96 | 26.0 | 27.0 | 17.8 |
| ss, 1.71 V, -40 C | 33 | 0.802 | 5.61 | 25.2 | 27.3 | 22.3 |
| ff, 1.71 V, 125 C | 76 | 0.794 | 9.88 | 26.1 | 26.3 | 19.1 |
| ff, 1.71 V, 125 C | 50 | 0.736 | 7.35 | 25.3 | 25.9 | 19.5 |

These are schematic figures from the testbench. The crossing rows were run with the corner's models and `TEMP`, `VDD` and `iunit` overridden, with `iunit` set to the iref unit current at that crossing. The limit is 0.6 V of single-ended swing at every corner, and the power budget is 12 mW.

## Design failures

### Tail starved with DC-coupled inputs

The first cut drove the pair gates straight from the tank at 0.8 V. The tail node sat at 51 mV at tt, the tail fell into triode and the buffer drew 4.8 mW instead of about 8 mW. Widening the pair to 60 um only raised the tail node to 97 mV and took the input capacitance from 29 to 100 fF. The gates were then AC coupled and biased at 0.73 vdd, which gives the tail 0.33 V at 27 fF of input capacitance.
