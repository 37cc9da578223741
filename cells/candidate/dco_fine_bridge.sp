* Candidate fine bank, not used by any bench in sign-off: the cell dco_fine with a linear bank of
* MIM tiles (15 units of 6 tiles a side and a binary lsb of 1 to 32 tiles behind a bridge), for
* the calibration review's second part. benches/with_candidate.sh runs a bench with it in place of
* cells/dco_fine.sp. Its state and measured figures are in the fine bank notes; it is not ready:
* its upper-unit boundaries reverse and the trim does not reach its gain at n = 32 with it.
.subckt dco_fine ta tb f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 i1 vdd vss

* degenerated pair
xpaira ta tb sa vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ lvt and wide, so the sources stay about 0.35 v up for the sinks
xpairb tb ta sb vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matches xpaira

* i1 mirror, half to each source
xdiode i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 6 ua/um at 2.5 ma, low vdsat
xsinka sa i1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ half of xdiode
xsinkb sb i1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ half of xdiode

* fixed part of cs
xcsfixed sa sb sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ sets cs at full code; sized with the units for a fine range about 1.1 times the first bank's, so the trim keeps headroom at ss

* code inverters
xinv0 f0 nbit0 vdd vss dco_fine_inv
xinv1 f1 nbit1 vdd vss dco_fine_inv
xinv2 f2 nbit2 vdd vss dco_fine_inv
xinv3 f3 nbit3 vdd vss dco_fine_inv
xinv4 f4 nbit4 vdd vss dco_fine_inv
xinv5 f5 nbit5 vdd vss dco_fine_inv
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

* upper units of 6 tiles a side (range about 1.1 times the first bank's at i1 code 28, tt, on the
* forced-swing fine table bench; the oscillator's law runs give less, see the notes), unit k
* leaves cs once the upper code reaches k
xunit1 sa sb g1 vpl vdd vss dco_fine_cell n=6
xunit2 sa sb g2 vpl vdd vss dco_fine_cell n=6
xunit3 sa sb g3 vpl vdd vss dco_fine_cell n=6
xunit4 sa sb g4 vpl vdd vss dco_fine_cell n=6
xunit5 sa sb g5 vpl vdd vss dco_fine_cell n=6
xunit6 sa sb g6 vpl vdd vss dco_fine_cell n=6
xunit7 sa sb g7 vpl vdd vss dco_fine_cell n=6
xunit8 sa sb nbit9 vpl vdd vss dco_fine_cell n=6
xunit9 sa sb g9 vpl vdd vss dco_fine_cell n=6
xunit10 sa sb g10 vpl vdd vss dco_fine_cell n=6
xunit11 sa sb g11 vpl vdd vss dco_fine_cell n=6
xunit12 sa sb g12 vpl vdd vss dco_fine_cell n=6
xunit13 sa sb g13 vpl vdd vss dco_fine_cell n=6
xunit14 sa sb g14 vpl vdd vss dco_fine_cell n=6
xunit15 sa sb g15 vpl vdd vss dco_fine_cell n=6

* lower six bits: binary cells of 1 to 32 tiles behind a bridge, a set bit takes its cell out
xbridgea sa pa sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ bridge: with xlsbfixeda sized so the 63 lsb tiles weigh about one unit of 6 on six-code runs; read after their neighbours the boundaries reverse (notes)
xbridgeb sb pb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ matches xbridgea
xlsbfixeda pa vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 $ large against the array (about 0.1 pf), so the slope changes little inside a segment; to ground, so common mode and difference see the same bridge
xlsbfixedb pb vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 $ matches xlsbfixeda
xtiea pa vss vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7 $ 5 kohm, dc path for the bridge node, far above its 30 ohm reactance, about 10 ns with its 2.1 pf
xtieb pb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7 $ matches xtiea
xlsb0 pa pb nbit0 vpl vdd vss dco_fine_cell n=1
xlsb1 pa pb nbit1 vpl vdd vss dco_fine_cell n=2
xlsb2 pa pb nbit2 vpl vdd vss dco_fine_cell n=4
xlsb3 pa pb nbit3 vpl vdd vss dco_fine_cell n=8
xlsb4 pa pb nbit4 vpl vdd vss dco_fine_cell n=16
xlsb5 pa pb nbit5 vpl vdd vss dco_fine_cell n=32

* off-plate level, half the supply, carries no current when a cell is on
xplatetop vdd vpl vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kohm, 18 ua through the pair
xplatebottom vpl vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ matches xplatetop
xplatecap vpl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, quiet against the off plates' currents, about 5 ns with the divider
.ends dco_fine

.subckt dco_fine_cell sa sb gate vpl vdd vss n=1
* n tiles of 1 x 1 um on each side, as one strip; every switched weight is a count of tiles, so
* unit and lsb follow each other over the cap corners
xtilea sa xa sky130_fd_pr__cap_mim_m3_1 w=1 l={1.15*n-0.15} $ n tiles in one strip, as in the coarse bank
xtileb sb xb sky130_fd_pr__cap_mim_m3_1 w=1 l={1.15*n-0.15} $ matches xtilea
xswa xa g vss vss sky130_fd_pr__nfet_01v8 w={0.84*n} l=0.15 nf={2*n} ad={0.2436*n} as={0.2436*n} pd={2.84*n} ps={2.84*n} $ two minimum fingers a tile to ground, so each side loads common mode and difference alike
xswb xb g vss vss sky130_fd_pr__nfet_01v8 w={0.84*n} l=0.15 nf={2*n} ad={0.2436*n} as={0.2436*n} pd={2.84*n} ps={2.84*n} $ matches xswa
xholda xa g vpl vdd sky130_fd_pr__pfet_01v8 w={0.42*max(1,floor(n/8))} l=0.15 nf={max(1,floor(n/8))} ad={0.1218*max(1,floor(n/8))} as={0.1218*max(1,floor(n/8))} pd={1.42*max(1,floor(n/8))} ps={1.42*max(1,floor(n/8))} $ holds an off plate at vpl, to keep the off switch's drain above ground (the plate's swing is not measured yet); off when the cell is on, so no current leaves the sources
xholdb xb g vpl vdd sky130_fd_pr__pfet_01v8 w={0.42*max(1,floor(n/8))} l=0.15 nf={max(1,floor(n/8))} ad={0.1218*max(1,floor(n/8))} as={0.1218*max(1,floor(n/8))} pd={1.42*max(1,floor(n/8))} ps={1.42*max(1,floor(n/8))} $ matches xholda
xgate gate g vss sky130_fd_pr__res_xhigh_po_0p35 l={40/n} $ 300 kohm over n: the gate follows the channel's common mode, so the on switch does not load it
.ends dco_fine_cell

.subckt dco_fine_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
.ends dco_fine_inv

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
