dco_fine admittance between ta and tb at the tank frequency and amplitude
.include header.spice
.include cells.spice
.param i1code=28 fine=128 freq=3.84e9 amplitude=0.8 common=1.0 settle_cycles=6 cycles=10 max_step=2p
.include params.spice

.csparam tank_freq={freq}
.csparam tank_amplitude={amplitude}
.csparam from_time={settle_cycles/freq}
.csparam stop_time={(settle_cycles+cycles)/freq}
.csparam run_step={max_step}

vsupply vdd 0 {vdd}

* i1 code bits
.param bitd0={vdd*(floor(i1code/1)-2*floor(i1code/2))}
.param bitd1={vdd*(floor(i1code/2)-2*floor(i1code/4))}
.param bitd2={vdd*(floor(i1code/4)-2*floor(i1code/8))}
.param bitd3={vdd*(floor(i1code/8)-2*floor(i1code/16))}
.param bitd4={vdd*(floor(i1code/16)-2*floor(i1code/32))}
.param bitd5={vdd*(floor(i1code/32)-2*floor(i1code/64))}
vd0 sd0 0 {bitd0}
vd1 sd1 0 {bitd1}
vd2 sd2 0 {bitd2}
vd3 sd3 0 {bitd3}
vd4 sd4 0 {bitd4}
vd5 sd5 0 {bitd5}
rd0 sd0 d0 100
rd1 sd1 d1 100
rd2 sd2 d2 100
rd3 sd3 d3 100
rd4 sd4 d4 100
rd5 sd5 d5 100

* fine code decoded to the 19 group inputs, as the logic decodes it
.param bitg0={vdd*(floor(fine/1)-2*floor(fine/2))}
.param bitg1={vdd*(floor(fine/2)-2*floor(fine/4))}
.param bitg2={vdd*(floor(fine/4)-2*floor(fine/8))}
.param bitg3={vdd*(floor(fine/8)-2*floor(fine/16))}
.param bitg4={vdd*(floor(fine/16) >= 1)}
.param bitg5={vdd*(floor(fine/16) >= 2)}
.param bitg6={vdd*(floor(fine/16) >= 3)}
.param bitg7={vdd*(floor(fine/16) >= 4)}
.param bitg8={vdd*(floor(fine/16) >= 5)}
.param bitg9={vdd*(floor(fine/16) >= 6)}
.param bitg10={vdd*(floor(fine/16) >= 7)}
.param bitg11={vdd*(floor(fine/16) >= 8)}
.param bitg12={vdd*(floor(fine/16) >= 9)}
.param bitg13={vdd*(floor(fine/16) >= 10)}
.param bitg14={vdd*(floor(fine/16) >= 11)}
.param bitg15={vdd*(floor(fine/16) >= 12)}
.param bitg16={vdd*(floor(fine/16) >= 13)}
.param bitg17={vdd*(floor(fine/16) >= 14)}
.param bitg18={vdd*(floor(fine/16) >= 15)}
vg0 sg0 0 {bitg0}
vg1 sg1 0 {bitg1}
vg2 sg2 0 {bitg2}
vg3 sg3 0 {bitg3}
vg4 sg4 0 {bitg4}
vg5 sg5 0 {bitg5}
vg6 sg6 0 {bitg6}
vg7 sg7 0 {bitg7}
vg8 sg8 0 {bitg8}
vg9 sg9 0 {bitg9}
vg10 sg10 0 {bitg10}
vg11 sg11 0 {bitg11}
vg12 sg12 0 {bitg12}
vg13 sg13 0 {bitg13}
vg14 sg14 0 {bitg14}
vg15 sg15 0 {bitg15}
vg16 sg16 0 {bitg16}
vg17 sg17 0 {bitg17}
vg18 sg18 0 {bitg18}
rg0 sg0 g0 100
rg1 sg1 g1 100
rg2 sg2 g2 100
rg3 sg3 g3 100
rg4 sg4 g4 100
rg5 sg5 g5 100
rg6 sg6 g6 100
rg7 sg7 g7 100
rg8 sg8 g8 100
rg9 sg9 g9 100
rg10 sg10 g10 100
rg11 sg11 g11 100
rg12 sg12 g12 100
rg13 sg13 g13 100
rg14 sg14 g14 100
rg15 sg15 g15 100
rg16 sg16 g16 100
rg17 sg17 g17 100
rg18 sg18 g18 100

* lock low, the vbp filter bypassed as through calibration
vlock slock 0 0
rlock slock lock 100
xiref vbn vbp lock vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac

* The tank nodes are forced with the oscillator's own swing, because the pair commutates
* and a small-signal admittance would read the bank several times too strong.
vta ta 0 sin({common} {amplitude/2} {freq})
vtb tb 0 sin({common} {-amplitude/2} {freq})
xfine ta tb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vdd 0 dco_fine

.options method=trap noopiter
.control
save v(ta) v(tb) i(vta) i(vtb)
tran $&run_step $&stop_time 0 $&run_step
linearize v(ta) v(tb) i(vta) i(vtb)

* fundamental of the differential current in quadrature with the drive
let omega = 2*pi*tank_freq
let current = (i(vtb)-i(vta))/2
let quadrature = current*cos(omega*time)
let inphase = current*sin(omega*time)
meas tran charge integ quadrature from=$&from_time to=$&stop_time
meas tran energy integ inphase from=$&from_time to=$&stop_time
let span = stop_time - from_time
let capacitance_ff = 2*charge/span/(tank_amplitude*omega)*1e15
let conductance_us = 2*energy/span/tank_amplitude*1e6
let step_ps = run_step*1e12
echo "max_step_ps = $&step_ps"
echo "capacitance_ff = $&capacitance_ff"
echo "conductance_us = $&conductance_us"
.endc
.end
