.subckt i1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd vss

* Codes 0 to 31 give 37 + code units and codes 32 to 63 give 69 + 2 (code - 32), so every step
* stays under 3% over a 3.5:1 range. Bit 5 adds 32 units and a second copy of bits 0 to 4.
* A unit is one finger of 1/0.75 um on vbp, about 4.7 ua, and the fine cell mirrors it 1:8.
* A cascode with its gate at vss settles near 1.3 v, which leaves its source about 0.5 v.

* fixed units
xmfixed fixed vbp vdd vdd sky130_fd_pr__pfet_01v8 w=37 l=0.75 nf=37 ad=5.51 as=5.51 pd=49.02 ps=49.02 $ 37 units, since a lone finger gives about 2% more than a shared one at ff
xmfixedc i1 vss fixed vdd sky130_fd_pr__pfet_01v8 w=37 l=0.35 nf=37 ad=5.51 as=5.51 pd=49.02 ps=49.02

* bit 0
xmip0 gate0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin0 gate0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms0 drain0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.75 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc0 i1 gate0 drain0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xmip1 gate1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin1 gate1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms1 drain1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmc1 i1 gate1 drain1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* bit 2
xmip2 gate2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin2 gate2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms2 drain2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.75 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmc2 i1 gate2 drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* bit 3
xmip3 gate3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin3 gate3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms3 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xmc3 i1 gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* bit 4
xmip4 gate4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin4 gate4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms4 drain4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.75 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xmc4 i1 gate4 drain4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* bit 5 block
xmip5 gate5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin5 gate5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms5 drain5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.75 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 69 units at code 32, 1.5% above code 31
xmc5 i1 gate5 drain5 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86

* bit 0 again with bit 5
xmpa0 both0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb0 both0 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna0 both0 d0 stack0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb0 stack0 d5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd0 double0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.75 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcd0 i1 both0 double0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1 again with bit 5
xmpa1 both1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb1 both1 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna1 both1 d1 stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb1 stack1 d5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd1 double1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmcd1 i1 both1 double1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* bit 2 again with bit 5
xmpa2 both2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb2 both2 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna2 both2 d2 stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb2 stack2 d5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd2 double2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.75 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmcd2 i1 both2 double2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* bit 3 again with bit 5
xmpa3 both3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb3 both3 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna3 both3 d3 stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb3 stack3 d5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd3 double3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xmcd3 i1 both3 double3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* bit 4 again with bit 5
xmpa4 both4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb4 both4 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna4 both4 d4 stack4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb4 stack4 d5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd4 double4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.75 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xmcd4 i1 both4 double4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
.ends i1dac
