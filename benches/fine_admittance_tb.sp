dco_fine admittance between ta and tb at the tank frequency and amplitude
.include header.spice
.include cells.spice
.param i1code=28 fine=512 freq=3.84e9 amplitude=0.8 common=1.0 settle_cycles=6 cycles=10 max_step=2p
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

* fine code bits
.param bitf0={vdd*(floor(fine/1)-2*floor(fine/2))}
.param bitf1={vdd*(floor(fine/2)-2*floor(fine/4))}
.param bitf2={vdd*(floor(fine/4)-2*floor(fine/8))}
.param bitf3={vdd*(floor(fine/8)-2*floor(fine/16))}
.param bitf4={vdd*(floor(fine/16)-2*floor(fine/32))}
.param bitf5={vdd*(floor(fine/32)-2*floor(fine/64))}
.param bitf6={vdd*(floor(fine/64)-2*floor(fine/128))}
.param bitf7={vdd*(floor(fine/128)-2*floor(fine/256))}
.param bitf8={vdd*(floor(fine/256)-2*floor(fine/512))}
.param bitf9={vdd*(floor(fine/512)-2*floor(fine/1024))}
vf0 sf0 0 {bitf0}
vf1 sf1 0 {bitf1}
vf2 sf2 0 {bitf2}
vf3 sf3 0 {bitf3}
vf4 sf4 0 {bitf4}
vf5 sf5 0 {bitf5}
vf6 sf6 0 {bitf6}
vf7 sf7 0 {bitf7}
vf8 sf8 0 {bitf8}
vf9 sf9 0 {bitf9}
rf0 sf0 f0 100
rf1 sf1 f1 100
rf2 sf2 f2 100
rf3 sf3 f3 100
rf4 sf4 f4 100
rf5 sf5 f5 100
rf6 sf6 f6 100
rf7 sf7 f7 100
rf8 sf8 f8 100
rf9 sf9 f9 100

xiref vbn vbp vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac

* The tank nodes are forced with the oscillator's own swing, because the pair commutates
* and a small-signal admittance would read the bank several times too strong.
vta ta 0 sin({common} {amplitude/2} {freq})
vtb tb 0 sin({common} {-amplitude/2} {freq})
xfine ta tb f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 i1 vdd 0 dco_fine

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
