.subckt i1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd vss

* The cascode gates are pulled to vss to turn a source on. At 40 ua a unit
* cascode needs about 1.3 V of vsg, which leaves the source 0.5 V of vsd
* with no separate cascode bias.

* fixed 34 units
xmfixed fixed vbp vdd vdd sky130_fd_pr__pfet_01v8 w=231.2 l=0.5 nf=34 ad=33.524 as=35.496 pd=241.06 ps=255.24 ; 34 units of 40 ua
xmfixedc i1 vss fixed vdd sky130_fd_pr__pfet_01v8 w=231.2 l=0.35 nf=34 ad=33.524 as=35.496 pd=241.06 ps=255.24 ; one finger a unit, always on

* bit 0
xmip0 gate0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input inverter, min l
xmin0 gate0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input inverter, min l
xms0 drain0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.5 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 ; 0.85x unit pmos for 40 ua at 0.5 V vsd
xmc0 i1 gate0 drain0 vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.35 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 ; switch and cascode, one finger a unit

* bit 1
xmip1 gate1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input inverter, min l
xmin1 gate1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input inverter, min l
xms1 drain1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.6 l=0.5 nf=2 ad=1.972 as=3.944 pd=14.18 ps=28.36 ; 2 units of 40 ua
xmc1 i1 gate1 drain1 vdd sky130_fd_pr__pfet_01v8 w=13.6 l=0.35 nf=2 ad=1.972 as=3.944 pd=14.18 ps=28.36 ; switch and cascode, one finger a unit

* bit 2
xmip2 gate2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input inverter, min l
xmin2 gate2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input inverter, min l
xms2 drain2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27.2 l=0.5 nf=4 ad=3.944 as=5.916 pd=28.36 ps=42.54 ; 4 units of 40 ua
xmc2 i1 gate2 drain2 vdd sky130_fd_pr__pfet_01v8 w=27.2 l=0.35 nf=4 ad=3.944 as=5.916 pd=28.36 ps=42.54 ; switch and cascode, one finger a unit

* bit 3
xmip3 gate3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input inverter, min l
xmin3 gate3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input inverter, min l
xms3 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=54.4 l=0.5 nf=8 ad=7.888 as=9.86 pd=56.72 ps=70.9 ; 8 units of 40 ua
xmc3 i1 gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=54.4 l=0.35 nf=8 ad=7.888 as=9.86 pd=56.72 ps=70.9 ; switch and cascode, one finger a unit

* bit 4
xmip4 gate4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input inverter, min l
xmin4 gate4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input inverter, min l
xms4 drain4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=108.8 l=0.5 nf=16 ad=15.776 as=17.748 pd=113.44 ps=127.62 ; 16 units of 40 ua
xmc4 i1 gate4 drain4 vdd sky130_fd_pr__pfet_01v8 w=108.8 l=0.35 nf=16 ad=15.776 as=17.748 pd=113.44 ps=127.62 ; switch and cascode, one finger a unit

* bit 5
xmip5 gate5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input inverter, min l
xmin5 gate5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input inverter, min l
xms5 drain5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=217.6 l=0.5 nf=32 ad=31.552 as=33.524 pd=226.88 ps=241.06 ; 32 units of 40 ua
xmc5 i1 gate5 drain5 vdd sky130_fd_pr__pfet_01v8 w=217.6 l=0.35 nf=32 ad=31.552 as=33.524 pd=226.88 ps=241.06 ; switch and cascode, one finger a unit
.ends i1dac
