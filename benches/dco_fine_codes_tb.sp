dco fine bank code check
.include header.spice
.include cells.spice
.param i1=2.5m
.include params.spice

* dc check of the fine decoder and ladder, no oscillation needed
vsupply vdd 0 {vdd}
vstim vstim 0 {vdd}
ifine vstim i1 {i1}
vta ta 0 1.0
vtb tb 0 1.0
vf0 sf0 0 0
vf1 sf1 0 0
vf2 sf2 0 0
vf3 sf3 0 0
vf4 sf4 0 0
vf5 sf5 0 0
vf6 sf6 0 0
vf7 sf7 0 0
vf8 sf8 0 0
vf9 sf9 0 0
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
xfine ta tb f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 i1 vdd 0 dco_fine

.options noopiter
.control
let supply = vector(2)
let bits = vector(4)
let gates = vector(16)
let index = vector(2)
let decoder_errors = vector(2)
let ladder = vector(64)
op
let supply[0] = v(vdd)

* upper code: unit k must be out (gate low) exactly when the code is k or more
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bits[0] = $code - 2*floor($code/2)
  let bits[1] = floor($code/2) - 2*floor($code/4)
  let bits[2] = floor($code/4) - 2*floor($code/8)
  let bits[3] = floor($code/8)
  let level = bits[0]*supply[0]
  alter vf6 dc = $&level
  let level = bits[1]*supply[0]
  alter vf7 dc = $&level
  let level = bits[2]*supply[0]
  alter vf8 dc = $&level
  let level = bits[3]*supply[0]
  alter vf9 dc = $&level
  op
  let gates[1] = v(xfine.g1)
  let gates[2] = v(xfine.g2)
  let gates[3] = v(xfine.g3)
  let gates[4] = v(xfine.g4)
  let gates[5] = v(xfine.g5)
  let gates[6] = v(xfine.g6)
  let gates[7] = v(xfine.g7)
  let gates[8] = v(xfine.nbit9)
  let gates[9] = v(xfine.g9)
  let gates[10] = v(xfine.g10)
  let gates[11] = v(xfine.g11)
  let gates[12] = v(xfine.g12)
  let gates[13] = v(xfine.g13)
  let gates[14] = v(xfine.g14)
  let gates[15] = v(xfine.g15)
  let index[0] = 1
  while index[0] < 16
    let present = gates[index[0]] gt supply[0]/2
    let expected = index[0] gt $code
    if present ne expected
      let decoder_errors[0] = decoder_errors[0] + 1
    end
    let index[0] = index[0] + 1
  end
end

* lower code: the ladder voltage must fall at every step
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let level = ($code - 2*floor($code/2))*supply[0]
  alter vf0 dc = $&level
  let level = (floor($code/2) - 2*floor($code/4))*supply[0]
  alter vf1 dc = $&level
  let level = (floor($code/4) - 2*floor($code/8))*supply[0]
  alter vf2 dc = $&level
  let level = (floor($code/8) - 2*floor($code/16))*supply[0]
  alter vf3 dc = $&level
  let level = (floor($code/16) - 2*floor($code/32))*supply[0]
  alter vf4 dc = $&level
  let level = floor($code/32)*supply[0]
  alter vf5 dc = $&level
  op
  let ladder[$code] = v(xfine.rung5)
end

let errors = decoder_errors[0]
let ladder_top_v = ladder[0]
let ladder_bottom_v = ladder[63]
let steps = ladder[0,62] - ladder[1,63]
let ladder_min_step_mv = vecmin(steps)*1e3
let ladder_max_step_mv = vecmax(steps)*1e3
echo "decoder_errors = $&errors"
echo "ladder_top_v = $&ladder_top_v"
echo "ladder_bottom_v = $&ladder_bottom_v"
echo "ladder_min_step_mv = $&ladder_min_step_mv"
echo "ladder_max_step_mv = $&ladder_max_step_mv"
.endc
.end
