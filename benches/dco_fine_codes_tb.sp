dco fine bank code check
.include header.spice
.include cells.spice
.param coarse=0 fine=0 i1=2.5m
.include params.spice

* dc check of the benches' fine decode on the bank, no oscillation needed
vsupply vdd 0 {vdd}
vstim vstim 0 {vdd}
ifine vstim i1 {i1}
vta ta 0 1.0
vtb tb 0 1.0
.include benches/dco_codes.spice
xfine ta tb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vdd 0 dco_fine

.options noopiter
.control
let supply = vector(2)
let errors = vector(2)
let code = vector(2)
op
let supply[0] = v(vdd)

* cells out of cs at codes 0 to 15 and on either side of every carry into the
* groups of 16, from the group levels at the bank's pins
foreach this_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 31 32 33 47 48 49 63 64 65 79 80
+ 81 95 96 97 111 112 113 127 128 129 143 144 145 159 160 161 175 176 177 191 192 193 207 208
+ 209 223 224 225 239 240 241 255
  alterparam fine = $this_code
  reset
  op
  let half = supply[0]/2
  let binary = (v(g0) gt half) + 2*(v(g1) gt half) + 4*(v(g2) gt half) + 8*(v(g3) gt half)
  let groups = (v(g4) gt half) + (v(g5) gt half) + (v(g6) gt half) + (v(g7) gt half)
  let groups = groups + (v(g8) gt half) + (v(g9) gt half) + (v(g10) gt half) + (v(g11) gt half)
  let groups = groups + (v(g12) gt half) + (v(g13) gt half) + (v(g14) gt half) + (v(g15) gt half)
  let groups = groups + (v(g16) gt half) + (v(g17) gt half) + (v(g18) gt half)
  if binary + 16*groups ne $this_code
    let errors[0] = errors[0] + 1
    echo "code $this_code takes out $&binary + 16 x $&groups cells"
  end
  let code[0] = code[0] + 1
end

let decode_errors = errors[0]
let codes_checked = code[0]
echo "codes_checked = $&codes_checked"
echo "decode_errors = $&decode_errors"
.endc
.end
