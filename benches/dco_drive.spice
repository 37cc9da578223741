* supplies, the unit pmos and the i1 source are stimulus
vsupply vdd 0 {vdd}
vstim vstim 0 {vdd}
ibias vbp 0 50u
xunit vbp vbp vstim vstim sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ifine vstim i1 {i1}

.include benches/dco_codes.spice

xdco ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vbp vdd 0 dco

* the divider and buffer inputs, as their benches measured them (35 and 26 ff a side)
cloada ta 0 61f
cloadb tb 0 61f
