.subckt ref_buf in d0 d1 d2 out vdd vss

* input stage
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ sharpens the 200 ps input edge
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 2x n for a mid-rail threshold

* dither stage
* the switched loads are tdc flop inputs behind a transmission gate, so the
* added delay moves with the vernier step over the corners
xna dith mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ sets the unit delay near 1/8 of the tdc step
xpa dith mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2x n
xnb late dith vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ same as the input stage, keeps the output edge
xpb late dith vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 2x n

* dither loads, 1, 2 and 4 units
xbit0 d0 dith vdd vss ref_buf_load
xbit1a d1 dith vdd vss ref_buf_load
xbit1b d1 dith vdd vss ref_buf_load
xbit2a d2 dith vdd vss ref_buf_load
xbit2b d2 dith vdd vss ref_buf_load
xbit2c d2 dith vdd vss ref_buf_load
xbit2d d2 dith vdd vss ref_buf_load

* output stage
xn2 out late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 30 ps edges into 20 ff
xp2 out late vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2x n
.ends ref_buf

.subckt ref_buf_load d node vdd vss

* input inverter and switch drive
xnin db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static
xpin db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xnon on db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static
xpon on db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* switch
xns node on load vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
xps node db load vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
xnoff load db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an idle load low, otherwise the load gate floats and draws crowbar current

* load, a copy of the tdc flop data input
xnl spare load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same gate as a tdc flop input
xpl spare load vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
.ends ref_buf_load
