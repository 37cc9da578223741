dco_fine extracted: operating point and the bank's admittance between ta and tb
.include header.spice
.include build/extracted/dco_fine.spice

* tank nodes held at 1.0 v and driven 1 v apart in small signal, i1 at 2.5 ma, fine code 128
vsupply vdd 0 {vdd}
vground vss 0 0
vta ta 0 1.0 ac 0.5
vtb tb 0 1.0 ac 0.5 180
ii1 vdd i1 2.5m
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 {vdd}
vg5 g5 0 {vdd}
vg6 g6 0 {vdd}
vg7 g7 0 {vdd}
vg8 g8 0 {vdd}
vg9 g9 0 {vdd}
vg10 g10 0 {vdd}
vg11 g11 0 {vdd}
vg12 g12 0 0
vg13 g13 0 0
vg14 g14 0 0
vg15 g15 0 0
vg16 g16 0 0
vg17 g17 0 0
vg18 g18 0 0
xcell ta tb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vdd vss dco_fine

.control
op
let source_a = v(xcell.sa)
let source_b = v(xcell.sb)
let pair_ma = -1000 * i(vta)
print source_a source_b pair_ma
ac lin 1 3.84e9 3.84e9
let cdiff_ff = 1e15 * imag((i(vtb) - i(vta)) / 2) / (2 * pi * 3.84e9)
let gdiff_us = 1e6 * real((i(vtb) - i(vta)) / 2)
print cdiff_ff gdiff_us
.endc
.end
