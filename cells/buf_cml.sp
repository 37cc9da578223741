.subckt buf_cml inp inn outp outn vbn vdd vss

* The pair is ac coupled and biased near 1.3 V. Driven at the tank's 0.8 V
* common mode it left the tail device under 0.1 V of vds.
* The bias network is kept near 5 ns, because the tank's common mode moves by up
* to 0.3 V as it starts and the gates carry that step until it has leaked away.

* input coupling and bias
xccp inp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 ff, 0.87 of the tank swing reaches the gate
xccn inn gaten sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 ff, 0.87 of the tank swing reaches the gate
xrgp vcm gatep vss sky130_fd_pr__res_xhigh_po_0p35 l=1 ; about 7.5 kohm, high-pass near 95 mhz
xrgn vcm gaten vss sky130_fd_pr__res_xhigh_po_0p35 l=1 ; about 7.5 kohm, high-pass near 95 mhz
xrtop vdd vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7 ; about 5 kohm, vcm = 0.73 vdd
xrbottom vcm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.9 ; about 14 kohm, about 90 ua through the divider
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 ff, holds vcm against the common-mode kick

* switching pair
xmp outn gatep tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; lvt min l, 20 um keeps cin near 27 ff
xmn outp gaten tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; lvt min l, 20 um keeps cin near 27 ff
xmtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=45 ad=53.36 as=53.36 pd=381.34 ps=381.34 ; 90x unit for 4.5 ma

* loads
xrp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.6 ; 220 ohm, 1 V drop at 4.5 ma
xrn vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.6 ; 220 ohm, 1 V drop at 4.5 ma
.ends buf_cml
