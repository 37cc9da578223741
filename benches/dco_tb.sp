dco bench
.include header.spice
.include cells.spice
.include top.spice
.param coarse=256 fine=512 i1=2.5m settle=8n cycles=40
.include params.spice

* supplies, the unit pmos and the i1 source are stimulus
vsupply vdd 0 {vdd}
vstim vstim 0 {vdd}
ibias vbp 0 50u
xunit vbp vbp vstim vstim sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ifine vstim i1 {i1}

* code bits through 100 ohm
.param bitc0={vdd*(floor(coarse/1)-2*floor(coarse/2))}
.param bitc1={vdd*(floor(coarse/2)-2*floor(coarse/4))}
.param bitc2={vdd*(floor(coarse/4)-2*floor(coarse/8))}
.param bitc3={vdd*(floor(coarse/8)-2*floor(coarse/16))}
.param bitc4={vdd*(floor(coarse/16)-2*floor(coarse/32))}
.param bitc5={vdd*(floor(coarse/32)-2*floor(coarse/64))}
.param bitc6={vdd*(floor(coarse/64)-2*floor(coarse/128))}
.param bitc7={vdd*(floor(coarse/128)-2*floor(coarse/256))}
.param bitc8={vdd*(floor(coarse/256)-2*floor(coarse/512))}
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
vc0 sc0 0 {bitc0}
vc1 sc1 0 {bitc1}
vc2 sc2 0 {bitc2}
vc3 sc3 0 {bitc3}
vc4 sc4 0 {bitc4}
vc5 sc5 0 {bitc5}
vc6 sc6 0 {bitc6}
vc7 sc7 0 {bitc7}
vc8 sc8 0 {bitc8}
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
rc0 sc0 c0 100
rc1 sc1 c1 100
rc2 sc2 c2 100
rc3 sc3 c3 100
rc4 sc4 c4 100
rc5 sc5 c5 100
rc6 sc6 c6 100
rc7 sc7 c7 100
rc8 sc8 c8 100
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

xdco ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 i1 vbp vdd 0 dco

* start-up kick, and the codes as node voltages for the control section
ikick ta tb pulse(0 1m 0.1n 20p 20p 100p 1)
vcoarse coarsecode 0 {coarse}
vfine finecode 0 {fine}

.options method=trap noopiter
.control
save v(ta) v(tb) v(vdd) v(coarsecode) v(finecode) i(vsupply) @m.xdco.xcore.xtop.msky130_fd_pr__pfet_01v8[id]
let freq = vector(6)
let point_zero = vector(6)
let direction = vector(2)
let bases = vector(2)

* points: as given, fine 0, fine 1023, fine 256, fine 768, next coarse code (the one below at 511)
foreach point 0 1 2 3 4 5
  if $point = 1
    alterparam fine = 0
  end
  if $point = 2
    alterparam fine = 1023
  end
  if $point = 3
    alterparam fine = 256
  end
  if $point = 4
    alterparam fine = 768
  end
  if $point = 5
    let next_coarse = bases[0] + direction[0]
    let this_fine = bases[1]
    alterparam fine = $&this_fine
    alterparam coarse = $&next_coarse
  end
  if $point > 0
    reset
  end
  tran 5p 20n 0 5p
  let vd = v(ta)-v(tb)
  meas tran t1 when vd=0 rise=1 from=8n
  meas tran t2 when vd=0 rise=31 from=8n
  let freq[$point] = 30/(t2-t1)
  if $point = 0
    meas tran code_c avg v(coarsecode)
    meas tran code_f avg v(finecode)
    let bases[0] = code_c
    let bases[1] = code_f
    let direction[0] = 1 - 2*(code_c gt 510)
    meas tran vmax max vd from=8n
    meas tran vmin min vd from=8n
    meas tran tamax max v(ta) from=8n
    meas tran idd avg i(vsupply) from=8n
    meas tran vsup avg v(vdd) from=8n
    meas tran itop avg @m.xdco.xcore.xtop.msky130_fd_pr__pfet_01v8[id] from=8n
    let threshold = 0.9*vmax
    meas tran tup when vd=$&threshold rise=1
    let point_zero[0] = (vmax-vmin)/2
    let point_zero[1] = abs(itop)*1e3
    let point_zero[2] = -idd*vsup*1e3
    let point_zero[3] = tup*1e9
    let point_zero[4] = tamax
  end
end

let f_ghz = freq[0]/1e9
let amplitude = point_zero[0]
let itop_ma = point_zero[1]
let power_mw = point_zero[2]
let startup_ns = point_zero[3]
let peak_v = point_zero[4]
let fine_range_mhz = (freq[2]-freq[1])/1e6
let fine_step_khz = fine_range_mhz*1e3/1023
let kdco_khz = (freq[4]-freq[3])/512/1e3
let coarse_step_mhz = (freq[5]-freq[0])*direction[0]/1e6
let fine_sign = (freq[2] gt freq[1]) - (freq[2] lt freq[1])
let coarse_sign = ((freq[5] gt freq[0]) - (freq[5] lt freq[0]))*direction[0]
echo "f_ghz = $&f_ghz"
echo "amplitude = $&amplitude"
echo "itop_ma = $&itop_ma"
echo "power_mw = $&power_mw"
echo "startup_ns = $&startup_ns"
echo "peak_v = $&peak_v"
echo "fine_range_mhz = $&fine_range_mhz"
echo "fine_step_khz = $&fine_step_khz"
echo "kdco_khz = $&kdco_khz"
echo "coarse_step_mhz = $&coarse_step_mhz"
echo "fine_sign = $&fine_sign"
echo "coarse_sign = $&coarse_sign"
.endc
.end
