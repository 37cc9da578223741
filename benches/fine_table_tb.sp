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

* group inputs, one code a window, from steps.spice
eg0 dg0 0 sg0 0 {vdd}
eg1 dg1 0 sg1 0 {vdd}
eg2 dg2 0 sg2 0 {vdd}
eg3 dg3 0 sg3 0 {vdd}
eg4 dg4 0 sg4 0 {vdd}
eg5 dg5 0 sg5 0 {vdd}
eg6 dg6 0 sg6 0 {vdd}
eg7 dg7 0 sg7 0 {vdd}
eg8 dg8 0 sg8 0 {vdd}
eg9 dg9 0 sg9 0 {vdd}
eg10 dg10 0 sg10 0 {vdd}
eg11 dg11 0 sg11 0 {vdd}
eg12 dg12 0 sg12 0 {vdd}
eg13 dg13 0 sg13 0 {vdd}
eg14 dg14 0 sg14 0 {vdd}
eg15 dg15 0 sg15 0 {vdd}
eg16 dg16 0 sg16 0 {vdd}
eg17 dg17 0 sg17 0 {vdd}
eg18 dg18 0 sg18 0 {vdd}
rg0 dg0 g0 100
rg1 dg1 g1 100
rg2 dg2 g2 100
rg3 dg3 g3 100
rg4 dg4 g4 100
rg5 dg5 g5 100
rg6 dg6 g6 100
rg7 dg7 g7 100
rg8 dg8 g8 100
rg9 dg9 g9 100
rg10 dg10 g10 100
rg11 dg11 g11 100
rg12 dg12 g12 100
rg13 dg13 g13 100
rg14 dg14 g14 100
rg15 dg15 g15 100
rg16 dg16 g16 100
rg17 dg17 g17 100
rg18 dg18 g18 100

* lock low, the vbp filter bypassed as through calibration
vlock slock 0 0
rlock slock lock 100
xiref vbn vbp lock vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac

* the tank nodes are forced with the oscillator's own swing
vta ta 0 sin({common} {amplitude/2} {freq})
vtb tb 0 sin({common} {-amplitude/2} {freq})
xfine ta tb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vdd 0 dco_fine

.options method=trap noopiter
.control
save v(ta) v(tb) i(vta) i(vtb)
tran $&run_step $&stop_time 0 $&run_step
linearize v(ta) v(tb) i(vta) i(vtb)

* fundamental of the differential current in quadrature with the drive, window by window.
* meas prints its limits with six digits, which past 100 ns moves them by up to 0.5 ps and
* the reading by some 20 af, so each window is weighted by a hann taper that is zero at its ends.
let omega = 2*pi*tank_freq
let current = (i(vtb)-i(vta))/2
let quadrature = current*cos(omega*time)
let inphase = current*sin(omega*time)
let span = window - settle_time
let index = 0
while index < windows
  let from = index*window + settle_time
  let to = (index+1)*window
  let taper = sin(pi*(time-from)/span)^2
  let tapered_quadrature = quadrature*taper
  let tapered_inphase = inphase*taper
  meas tran charge integ tapered_quadrature from=$&from to=$&to
  meas tran energy integ tapered_inphase from=$&from to=$&to
  let window_capacitance_ff = 4*charge/span/(tank_amplitude*omega)*1e15
  let window_conductance_us = 4*energy/span/tank_amplitude*1e6
  print window_capacitance_ff window_conductance_us
  let index = index + 1
end
.endc
.end
