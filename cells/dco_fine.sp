.subckt dco_fine ta tb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vdd vss

* degenerated pair
xpaira ta tb sa vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ lvt and wide, so the sources stay about 0.35 v up for the sinks
xpairb tb ta sb vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matches xpaira

* i1 mirror, half to each source
xdiode i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 6 ua/um at 2.5 ma, low vdsat
xsinka sa i1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ half of xdiode
xsinkb sb i1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ half of xdiode

* fixed part of cs
xcsfixed sa sb sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ 0.61 pf, puts the trim at n = 32 near i1 code 28 at tt, where 18.9 um put it at 47 and ss at the dac top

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

.subckt dco_fine_plates sa sb pa pb
xplatea sa pa sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one tile, the best-matched mim size in the kit
xplateb sb pb sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ matches xplatea
.ends dco_fine_plates

.subckt dco_fine_cell sa sb off vdd vss
xplates sa sb pa pb dco_fine_plates
xholda pa sa vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 88 kohm, holds both plates at the source level
xholdb pb sb vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ matches xholda
xswitch pa gate pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least junction on the plates
xdrivern gate off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdriverp gate off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
.ends dco_fine_cell

.subckt dco_fine_group2 sa sb off vdd vss
x0 sa sb pa pb dco_fine_plates
x1 sa sb pa pb dco_fine_plates
xholda pa sa vss sky130_fd_pr__res_xhigh_po_0p69 l=10.98 $ two cells' hold, drawn for two cells' parasitic to the substrate
xholdb pb sb vss sky130_fd_pr__res_xhigh_po_0p69 l=10.98 $ matches xholda
xswitch pa gate pb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 2 minimum fingers, unshared diffusion so each cell keeps the lone cell's junctions
xdrivern gate off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ 2 cells' worth, so every switch gate sees the lone cell's drive
xdriverp gate off vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 $ 2 cells' worth, twice the nmos
.ends dco_fine_group2

.subckt dco_fine_group4 sa sb off vdd vss
x0 sa sb pa pb dco_fine_plates
x1 sa sb pa pb dco_fine_plates
x2 sa sb pa pb dco_fine_plates
x3 sa sb pa pb dco_fine_plates
xholda pa sa vss sky130_fd_pr__res_xhigh_po_1p41 l=10.15 $ four cells' hold, drawn for four cells' parasitic to the substrate
xholdb pb sb vss sky130_fd_pr__res_xhigh_po_1p41 l=10.15 $ matches xholda
xswitch pa gate pb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ 4 minimum fingers, unshared diffusion so each cell keeps the lone cell's junctions
xdrivern gate off vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ 4 cells' worth, so every switch gate sees the lone cell's drive
xdriverp gate off vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 $ 4 cells' worth, twice the nmos
.ends dco_fine_group4

.subckt dco_fine_group8 sa sb off vdd vss
x0 sa sb pa pb dco_fine_plates
x1 sa sb pa pb dco_fine_plates
x2 sa sb pa pb dco_fine_plates
x3 sa sb pa pb dco_fine_plates
x4 sa sb pa pb dco_fine_plates
x5 sa sb pa pb dco_fine_plates
x6 sa sb pa pb dco_fine_plates
x7 sa sb pa pb dco_fine_plates
xholda pa sa vss sky130_fd_pr__res_xhigh_po_2p85 l=9.77 $ eight cells' hold, drawn for eight cells' parasitic to the substrate
xholdb pb sb vss sky130_fd_pr__res_xhigh_po_2p85 l=9.77 $ matches xholda
xswitch pa gate pb vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36 $ 8 minimum fingers, unshared diffusion so each cell keeps the lone cell's junctions
xdrivern gate off vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ 8 cells' worth, so every switch gate sees the lone cell's drive
xdriverp gate off vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=0.9744 as=1.218 pd=9.04 ps=11.3 $ 8 cells' worth, twice the nmos
.ends dco_fine_group8

.subckt dco_fine_group16 sa sb off vdd vss
x0 sa sb pa pb dco_fine_plates
x1 sa sb pa pb dco_fine_plates
x2 sa sb pa pb dco_fine_plates
x3 sa sb pa pb dco_fine_plates
x4 sa sb pa pb dco_fine_plates
x5 sa sb pa pb dco_fine_plates
x6 sa sb pa pb dco_fine_plates
x7 sa sb pa pb dco_fine_plates
x8 sa sb pa pb dco_fine_plates
x9 sa sb pa pb dco_fine_plates
x10 sa sb pa pb dco_fine_plates
x11 sa sb pa pb dco_fine_plates
x12 sa sb pa pb dco_fine_plates
x13 sa sb pa pb dco_fine_plates
x14 sa sb pa pb dco_fine_plates
x15 sa sb pa pb dco_fine_plates
xholda pa sa vss sky130_fd_pr__res_xhigh_po_5p73 l=9.59 $ sixteen cells' hold, drawn for sixteen cells' parasitic to the substrate
xholdb pb sb vss sky130_fd_pr__res_xhigh_po_5p73 l=9.59 $ matches xholda
xswitch pa gate pb vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72 $ 16 minimum fingers, unshared diffusion so each cell keeps the lone cell's junctions
xdrivern gate off vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.096 pd=11.36 ps=12.78 $ 16 cells' worth, so every switch gate sees the lone cell's drive
xdriverp gate off vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=16 ad=1.949 as=2.192 pd=18.08 ps=20.34 $ 16 cells' worth, twice the nmos
.ends dco_fine_group16
