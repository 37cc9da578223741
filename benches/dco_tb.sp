dco bench
.include header.spice
.include cells.spice
.include top.spice
.param coarse=256 fine=128 i1=2.5m settle=8n cycles=40
.include params.spice

.include benches/dco_drive.spice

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

* points: as given, fine 0, fine 255, fine 64, fine 192, next coarse code (the one below at 511)
foreach point 0 1 2 3 4 5
  if $point = 1
    alterparam fine = 0
  end
  if $point = 2
    alterparam fine = 255
  end
  if $point = 3
    alterparam fine = 64
  end
  if $point = 4
    alterparam fine = 192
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
let fine_step_khz = fine_range_mhz*1e3/255
let kdco_khz = (freq[4]-freq[3])/128/1e3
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
