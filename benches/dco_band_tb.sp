dco coarse band bench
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

* start-up kick
ikick ta tb pulse(0 1m 0.1n 20p 20p 100p 1)

.options method=trap noopiter
.control
save v(ta) v(tb)
let freq = vector(8)
let code = vector(8)
let targets = vector(2)
let targets[0] = 3.72e9
let targets[1] = 3.84e9
let span = vector(1)
let slope = vector(1)

* range ends, then for each target a predicted code, a corrected code and the code above it
foreach point 0 1 2 3 4 5 6 7
  if $point = 0
    let code[0] = 0
  end
  if $point = 1
    let code[1] = 511
  end
  if $point = 2
    let span[0] = 1/freq[0]^2 - 1/freq[1]^2
    let code[2] = floor(511*(1/freq[0]^2 - 1/targets[0]^2)/span + 0.5)
  end
  if $point = 3
    let slope[0] = targets[0]^3*span/1022
    let code[3] = code[2] + floor((targets[0] - freq[2])/slope + 0.5)
  end
  if $point = 4
    let code[4] = code[3] + 1
  end
  if $point = 5
    let code[5] = floor(511*(1/freq[0]^2 - 1/targets[1]^2)/span + 0.5)
  end
  if $point = 6
    let slope[0] = targets[1]^3*span/1022
    let code[6] = code[5] + floor((targets[1] - freq[5])/slope + 0.5)
  end
  if $point = 7
    let code[7] = code[6] + 1
  end
  let this_code = code[$point]
  alterparam coarse = $&this_code
  reset
  tran 5p 20n 0 5p
  let vd = v(ta)-v(tb)
  meas tran t1 when vd=0 rise=1 from=8n
  meas tran t2 when vd=0 rise=31 from=8n
  let freq[$point] = 30/(t2-t1)
end

let f_low_ghz = freq[0]/1e9
let f_high_ghz = freq[1]/1e9
let code_372 = code[3]
let f_372_ghz = freq[3]/1e9
let step_372_mhz = (freq[4]-freq[3])/1e6
let code_384 = code[6]
let f_384_ghz = freq[6]/1e9
let step_384_mhz = (freq[7]-freq[6])/1e6
let coarse_sign = (freq[1] gt freq[0]) - (freq[1] lt freq[0])
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "code_372 = $&code_372"
echo "f_372_ghz = $&f_372_ghz"
echo "step_372_mhz = $&step_372_mhz"
echo "code_384 = $&code_384"
echo "f_384_ghz = $&f_384_ghz"
echo "step_384_mhz = $&step_384_mhz"
echo "coarse_sign = $&coarse_sign"
.endc
.end
