dco_fine capacitance code by code in one transient
.include header.spice
.include cells.spice
.param i1code=28 freq=3.84e9 amplitude=0.8 common=1.0 settle_cycles=40 cycles=8 max_step=2p
.include params.spice
.include steps.spice

.csparam tank_freq={freq}
.csparam tank_amplitude={amplitude}
.csparam settle_time={settle_cycles/freq}
.csparam window={(settle_cycles+cycles)/freq}
.csparam stop_time={codes*(settle_cycles+cycles)/freq}
.csparam run_step={max_step}
.csparam windows={codes}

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

* fine code bits, one code a window, from steps.spice
ef0 gf0 0 sf0 0 {vdd}
ef1 gf1 0 sf1 0 {vdd}
ef2 gf2 0 sf2 0 {vdd}
ef3 gf3 0 sf3 0 {vdd}
ef4 gf4 0 sf4 0 {vdd}
ef5 gf5 0 sf5 0 {vdd}
ef6 gf6 0 sf6 0 {vdd}
ef7 gf7 0 sf7 0 {vdd}
ef8 gf8 0 sf8 0 {vdd}
ef9 gf9 0 sf9 0 {vdd}
rf0 gf0 f0 100
rf1 gf1 f1 100
rf2 gf2 f2 100
rf3 gf3 f3 100
rf4 gf4 f4 100
rf5 gf5 f5 100
rf6 gf6 f6 100
rf7 gf7 f7 100
rf8 gf8 f8 100
rf9 gf9 f9 100

xiref vbn vbp vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac

* the tank nodes are forced with the oscillator's own swing
vta ta 0 sin({common} {amplitude/2} {freq})
vtb tb 0 sin({common} {-amplitude/2} {freq})
xfine ta tb f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 i1 vdd 0 dco_fine

.options method=trap noopiter
.control
save v(ta) v(tb) i(vta) i(vtb)
tran $&run_step $&stop_time 0 $&run_step
linearize v(ta) v(tb) i(vta) i(vtb)

* fundamental of the differential current in quadrature with the drive, window by window
let omega = 2*pi*tank_freq
let current = (i(vtb)-i(vta))/2
let quadrature = current*cos(omega*time)
let inphase = current*sin(omega*time)
let span = window - settle_time
let index = 0
while index < windows
  let from = index*window + settle_time
  let to = (index+1)*window
  meas tran charge integ quadrature from=$&from to=$&to
  meas tran energy integ inphase from=$&from to=$&to
  let capacitance_ff = 2*charge/span/(tank_amplitude*omega)*1e15
  let conductance_us = 2*energy/span/tank_amplitude*1e6
  echo "window_capacitance_ff = $&capacitance_ff"
  echo "window_conductance_us = $&conductance_us"
  let index = index + 1
end
.endc
.end
