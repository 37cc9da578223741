dco coarse band bench
.include header.spice
.include cells.spice
.include top.spice
.param coarse=256 fine=128 i1=2.5m settle=8n cycles=40
.include params.spice

.include benches/dco_drive.spice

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
