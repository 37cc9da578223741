.subckt dco_fine ta tb f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 i1 vdd vss

* degenerated pair
xpaira ta tb sa vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ lvt and wide, so the sources stay about 0.35 v up for the sinks
xpairb tb ta sb vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matches xpaira

* i1 mirror, half to each source
xdiode i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 6 ua/um at 2.5 ma, low vdsat
xsinka sa i1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ half of xdiode
xsinkb sb i1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ half of xdiode

* fixed part of cs
xcsfixed sa sb sky130_fd_pr__cap_mim_m3_1 w=15.0 l=15.0 $ sets cs at full code, and with it the fine range

* code inverters
xinv0 f0 nbit0 vdd vss dco_fine_ladderinv
xinv1 f1 nbit1 vdd vss dco_fine_ladderinv
xinv2 f2 nbit2 vdd vss dco_fine_ladderinv
xinv3 f3 nbit3 vdd vss dco_fine_ladderinv
xinv4 f4 nbit4 vdd vss dco_fine_ladderinv
xinv5 f5 nbit5 vdd vss dco_fine_ladderinv
xinv6 f6 nbit6 vdd vss dco_fine_inv
xinv7 f7 nbit7 vdd vss dco_fine_inv
xinv8 f8 nbit8 vdd vss dco_fine_inv
xinv9 f9 nbit9 vdd vss dco_fine_inv
xbuf6 nbit6 bit6 vdd vss dco_fine_inv
xbuf7 nbit7 bit7 vdd vss dco_fine_inv
xbuf8 nbit8 bit8 vdd vss dco_fine_inv
xbuf9 nbit9 bit9 vdd vss dco_fine_inv

* thermometer decoder
xnv1 bit7 bit6 nv1 vdd vss dco_fine_nor
xnv3 bit7 bit6 nv3 vdd vss dco_fine_nand
xu1 nbit8 nv1 u1 vdd vss dco_fine_nand
xu2 nbit8 nbit7 u2 vdd vss dco_fine_nand
xu3 nbit8 nv3 u3 vdd vss dco_fine_nand
xu5 nbit8 nv1 u5 vdd vss dco_fine_nor
xu6 nbit8 nbit7 u6 vdd vss dco_fine_nor
xu7 nbit8 nv3 u7 vdd vss dco_fine_nor
xg1 bit9 u1 g1 vdd vss dco_fine_nor
xg2 bit9 u2 g2 vdd vss dco_fine_nor
xg3 bit9 u3 g3 vdd vss dco_fine_nor
xg4 bit9 bit8 g4 vdd vss dco_fine_nor
xg5 bit9 u5 g5 vdd vss dco_fine_nor
xg6 bit9 u6 g6 vdd vss dco_fine_nor
xg7 bit9 u7 g7 vdd vss dco_fine_nor
xg9 bit9 u1 g9 vdd vss dco_fine_nand
xg10 bit9 u2 g10 vdd vss dco_fine_nand
xg11 bit9 u3 g11 vdd vss dco_fine_nand
xg12 bit9 bit8 g12 vdd vss dco_fine_nand
xg13 bit9 u5 g13 vdd vss dco_fine_nand
xg14 bit9 u6 g14 vdd vss dco_fine_nand
xg15 bit9 u7 g15 vdd vss dco_fine_nand

* upper units, unit k leaves cs once the upper code reaches k
xunit1 sa sb g1 vss dco_fine_unit
xunit2 sa sb g2 vss dco_fine_unit
xunit3 sa sb g3 vss dco_fine_unit
xunit4 sa sb g4 vss dco_fine_unit
xunit5 sa sb g5 vss dco_fine_unit
xunit6 sa sb g6 vss dco_fine_unit
xunit7 sa sb g7 vss dco_fine_unit
xunit8 sa sb nbit9 vss dco_fine_unit
xunit9 sa sb g9 vss dco_fine_unit
xunit10 sa sb g10 vss dco_fine_unit
xunit11 sa sb g11 vss dco_fine_unit
xunit12 sa sb g12 vss dco_fine_unit
xunit13 sa sb g13 vss dco_fine_unit
xunit14 sa sb g14 vss dco_fine_unit
xunit15 sa sb g15 vss dco_fine_unit

* lower six bits, r-2r ladder on the inverted bits
xterm0 vss term vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xterm1 term rung0 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg0a nbit0 leg0 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg0b leg0 rung0 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xrung0 rung0 rung1 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg1a nbit1 leg1 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg1b leg1 rung1 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xrung1 rung1 rung2 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg2a nbit2 leg2 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg2b leg2 rung2 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xrung2 rung2 rung3 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg3a nbit3 leg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg3b leg3 rung3 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xrung3 rung3 rung4 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg4a nbit4 leg4 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg4b leg4 rung4 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xrung4 rung4 rung5 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg5a nbit5 leg5 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit
xleg5b leg5 rung5 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kohm unit

* offset and scale, puts the ladder on 0.35 to 1.0 v where the varactor turns
xtoptap vdd rung5 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.33 $ 46 kohm
xbottomtap rung5 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.78 $ 20 kohm

* lsb varactor pair, wells on the sources
xvara rung5 sa vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=25 $ short fingers for q near 10, span kept under one upper unit
xvarb rung5 sb vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=25 $ matches xvara
.ends dco_fine

.subckt dco_fine_unit sa sb gate vss
xcapa sa xa sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ one upper step, about 1/16 of the cs span
xcapb sb xb sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ matches xcapa
xswitch xa gate xb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 130 ohm on, small beside the 2 kohm reactance of the unit
xbiasa xa sa vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 90 kohm, holds the plates at the source level
xbiasb xb sb vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ matches xbiasa
.ends dco_fine_unit

.subckt dco_fine_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
.ends dco_fine_inv

.subckt dco_fine_ladderinv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1% of the 50 kohm leg
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the nmos resistance
.ends dco_fine_ladderinv

.subckt dco_fine_nand a b out vdd vss
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pull-up pair
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pull-up pair
.ends dco_fine_nand

.subckt dco_fine_nor a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa out a mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked, four times minimum
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked, four times minimum
.ends dco_fine_nor
