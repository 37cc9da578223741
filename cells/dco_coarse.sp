.subckt dco_coarse ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss

* code inverters
xinvn0 gate0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xinvp0 gate0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xinvn1 gate1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xinvp1 gate1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xinvn2 gate2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xinvp2 gate2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xinvn3 gate3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xinvp3 gate3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xinvn4 gate4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xinvp4 gate4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xinvn5 gate5 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider for the large switch gates
xinvp5 gate5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
xinvn6 gate6 c6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider for the large switch gates
xinvp6 gate6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
xinvn7 gate7 c7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider for the large switch gates
xinvp7 gate7 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
xinvn8 gate8 c8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider for the large switch gates
xinvp8 gate8 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos

* binary units
xbit0 ta tb gate0 vss dco_coarse_bit0
xbit1 ta tb gate1 vss dco_coarse_bit1
xbit2 ta tb gate2 vss dco_coarse_bit2
xbit3 ta tb gate3 vss dco_coarse_bit3
xbit4 ta tb gate4 vss dco_coarse_bit4
xbit5 ta tb gate5 vss dco_coarse_bit5
xbit6 ta tb gate6 vss dco_coarse_bit6
xbit7 ta tb gate7 vss dco_coarse_bit7
xbit8 ta tb gate8 vss dco_coarse_bit8

xcentre ta tb sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6 $ puts mid-code near 3.78 ghz
.ends dco_coarse

.subckt dco_coarse_bit0 ta tb gate vss
xcapa ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=1.00 $ one 1x1 um tile, the lsb
xcapb tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=1.00 $ matches xcapa
xswitch xa gate xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum finger, the lsb
xbiasa xa vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 90 kohm, short for a small end capacitance
xbiasb xb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ matches xbiasa
.ends dco_coarse_bit0

.subckt dco_coarse_bit1 ta tb gate vss
xcapa ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ strip of 2 tiles, 1 um wide so the weight holds over the corners
xcapb tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ matches xcapa
xswitch xa gate xb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 2 lsb fingers with unshared diffusion, so the junctions scale with the weight
xbiasa xa vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 90 kohm, short for a small end capacitance
xbiasb xb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ matches xbiasa
.ends dco_coarse_bit1

.subckt dco_coarse_bit2 ta tb gate vss
xcapa ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ strip of 4 tiles, 1 um wide so the weight holds over the corners
xcapb tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ matches xcapa
xswitch xa gate xb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ 4 lsb fingers with unshared diffusion, so the junctions scale with the weight
xbiasa xa vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 90 kohm, short for a small end capacitance
xbiasb xb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ matches xbiasa
.ends dco_coarse_bit2

.subckt dco_coarse_bit3 ta tb gate vss
xcapa ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ strip of 8 tiles, 1 um wide so the weight holds over the corners
xcapb tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ matches xcapa
xswitch xa gate xb vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36 $ 8 lsb fingers with unshared diffusion, so the junctions scale with the weight
xbiasa xa vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 90 kohm, short for a small end capacitance
xbiasb xb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ matches xbiasa
.ends dco_coarse_bit3

.subckt dco_coarse_bit4 ta tb gate vss
xcapa ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=18.25 $ strip of 16 tiles, 1 um wide so the weight holds over the corners
xcapb tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=18.25 $ matches xcapa
xswitch xa gate xb vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72 $ 16 lsb fingers with unshared diffusion, so the junctions scale with the weight
xbiasa xa vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 90 kohm, short for a small end capacitance
xbiasb xb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ matches xbiasa
.ends dco_coarse_bit4

.subckt dco_coarse_bit5 ta tb gate vss
xcapa0 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ 32-tile strip
xcapb0 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa0
xswitch xa gate xb vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44 $ 32 lsb fingers with unshared diffusion, so the junctions scale with the weight
xbiasa xa vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.8 $ 36 kohm: the plate settles with bits 6 to 8 after start-up and a code change
xbiasb xb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.8 $ matches xbiasa
.ends dco_coarse_bit5

.subckt dco_coarse_bit6 ta tb gate vss
xcapa0 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ 32-tile strip
xcapa1 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapb0 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa0
xcapb1 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa1
xswitch xa gate xb vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=7.795 as=7.795 pd=90.88 ps=90.88 $ 64 lsb fingers with unshared diffusion, so the junctions scale with the weight
xbiasa xa vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4 $ 18 kohm with the plate's 147 ff of mim, a fifth of the 25 ns to the loop's first reading at ss
xbiasb xb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4 $ matches xbiasa
.ends dco_coarse_bit6

.subckt dco_coarse_bit7 ta tb gate vss
xcapa0 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ 32-tile strip
xcapa1 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapa2 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapa3 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapb0 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa0
xcapb1 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa1
xcapb2 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa2
xcapb3 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa3
xswitch xa gate xb vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 nf=128 ad=15.59 as=15.59 pd=181.8 ps=181.8 $ 128 lsb fingers with unshared diffusion, so the junctions scale with the weight
xbiasa xa vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2 $ 9 kohm with the plate's 293 ff of mim
xbiasb xb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2 $ matches xbiasa
.ends dco_coarse_bit7

.subckt dco_coarse_bit8 ta tb gate vss
xcapa0 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ 32-tile strip
xcapa1 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapa2 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapa3 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapa4 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapa5 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapa6 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapa7 ta xa sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ repeats xcapa0
xcapb0 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa0
xcapb1 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa1
xcapb2 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa2
xcapb3 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa3
xcapb4 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa4
xcapb5 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa5
xcapb6 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa6
xcapb7 tb xb sky130_fd_pr__cap_mim_m3_1 w=1 l=36.65 $ matches xcapa7
xswitch xa gate xb vss sky130_fd_pr__nfet_01v8 w=107.52 l=0.15 nf=256 ad=31.18 as=31.18 pd=363.5 ps=363.5 $ 256 lsb fingers with unshared diffusion, so the junctions scale with the weight
xbiasa xa vss vss sky130_fd_pr__res_xhigh_po_0p35 l=0.6 $ 4.5 kohm with the plate's 586 ff of mim; an open bit's plates load the tank like about 9 kohm differential
xbiasb xb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=0.6 $ matches xbiasa
.ends dco_coarse_bit8
