.subckt coil ta tb ct

* coupled halves, 1.5 nh differential
lhalfa ta na 0.5n
lhalfb nb tb 0.5n
khalves lhalfa lhalfb 0.5

* series loss, set for q = 10 at 3.8 ghz with the substrate branch
rseriesa na ct 1.62
rseriesb nb ct 1.62

* oxide and substrate
coxa ta suba 40f
coxb tb subb 40f
rsuba suba 0 600
rsubb subb 0 600

.ends coil

.subckt dco ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vbp vdd vss
xcoil ta tb ct coil
xcore ta tb ct vbp vdd vss dco_core
xcoarse ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss dco_coarse
xfine ta tb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vdd vss dco_fine
.ends dco
