.subckt dco_fine ta tb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vdd vss

* degenerated pair
xpaira ta tb sa vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ lvt and wide, so the sources stay about 0.35 v up for the sinks
xpairb tb ta sb vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matches xpaira

* i1 mirror, half to each source
xdiode i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 6 ua/um at 2.5 ma, low vdsat
xsinka sa i1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ half of xdiode
xsinkb sb i1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ half of xdiode

* fixed part of cs
xcsfixed sa sb sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ trial size

* binary groups
xbinary0 sa sb g0 vdd vss dco_fine_cell
xbinary1 sa sb g1 vdd vss dco_fine_group2
xbinary2 sa sb g2 vdd vss dco_fine_group4
xbinary3 sa sb g3 vdd vss dco_fine_group8

* thermometer groups
xgroup1 sa sb g4 vdd vss dco_fine_group16
xgroup2 sa sb g5 vdd vss dco_fine_group16
xgroup3 sa sb g6 vdd vss dco_fine_group16
xgroup4 sa sb g7 vdd vss dco_fine_group16
xgroup5 sa sb g8 vdd vss dco_fine_group16
xgroup6 sa sb g9 vdd vss dco_fine_group16
xgroup7 sa sb g10 vdd vss dco_fine_group16
xgroup8 sa sb g11 vdd vss dco_fine_group16
xgroup9 sa sb g12 vdd vss dco_fine_group16
xgroup10 sa sb g13 vdd vss dco_fine_group16
xgroup11 sa sb g14 vdd vss dco_fine_group16
xgroup12 sa sb g15 vdd vss dco_fine_group16
xgroup13 sa sb g16 vdd vss dco_fine_group16
xgroup14 sa sb g17 vdd vss dco_fine_group16
xgroup15 sa sb g18 vdd vss dco_fine_group16
.ends dco_fine

.subckt dco_fine_cell sa sb off vdd vss
xplatea sa pa sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one tile, the kit's best-matched mim size
xplateb sb pb sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ matches xplatea
xswitch pa gate pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the least junction and gate load a cell can carry
xholda pa sa vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 88 kohm, holds the plate at the source level
xholdb pb sb vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ matches xholda
xdrivern gate off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdriverp gate off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
.ends dco_fine_cell

.subckt dco_fine_group2 sa sb off vdd vss
x0 sa sb off vdd vss dco_fine_cell
x1 sa sb off vdd vss dco_fine_cell
.ends dco_fine_group2

.subckt dco_fine_group4 sa sb off vdd vss
x0 sa sb off vdd vss dco_fine_group2
x1 sa sb off vdd vss dco_fine_group2
.ends dco_fine_group4

.subckt dco_fine_group8 sa sb off vdd vss
x0 sa sb off vdd vss dco_fine_group4
x1 sa sb off vdd vss dco_fine_group4
.ends dco_fine_group8

.subckt dco_fine_group16 sa sb off vdd vss
x0 sa sb off vdd vss dco_fine_group8
x1 sa sb off vdd vss dco_fine_group8
.ends dco_fine_group16
