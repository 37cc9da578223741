.subckt tdc_start_stage a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ slow side of the vernier
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.24 l=0.15 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 $ 2x n for equal edges
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ slow side of the vernier
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1.24 l=0.15 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 $ 2x n for equal edges
.ends tdc_start_stage

.subckt tdc_stop_stage a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast side, sets the step against the start stage
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n for equal edges
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast side, sets the step against the start stage
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n for equal edges
.ends tdc_stop_stage

.subckt tdc_flop d ck set setb q vdd vss
* the start line is high through the reset, so with ck high the set finds a already low
* and only has to pull b up

* input latch, open while ck is low
xp1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ trimmed with the line sizes for the step, 0.84 gave 7.1 ps at ff and too short a span
xp2 a ck x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load on the stop tap
xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size

* precharged stage
xp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, so b rises after xn4 is off
xn2 b a y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
xn3 y ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load on the stop tap

* output latch, closed while ck is low
xp4 c b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xn4 c ck z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load on the stop tap
xn5 z b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair

* set
xps b setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, b floats while ck is high
xns c set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats xp4 until b is up

* output
xnq q c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one bridge gate
xpq q c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
.ends tdc_flop

.subckt tdc_nand2 a b y vdd vss
xn1 y a x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x line n for the series pair
xn2 x b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x line n for the series pair
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matches a line stage
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matches a line stage
.ends tdc_nand2

.subckt tdc_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input gate about 5 ff
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
.ends tdc_inv

.subckt tdc_delay_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.5 for about 150 ps
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
.ends tdc_delay_inv

.subckt tdc_reset_timer a y vdd vss
* ramp held high while a is low, run down through the resistor once a rises
xpre ramp a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the ramp well inside the high half
xdis tail a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance a few per cent of xres
xres ramp tail vss sky130_fd_pr__res_high_po_0p69 l=51 $ about 27 kohm at tt. the xhigh_po model's voltage term went negative at tt and ran the ramp to -170 v
xcap vss ramp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=0 as=0 pd=0 ps=0 $ about 135 ff of gate, inverted over the whole ramp, its oxide a little thinner at ff

* the detector trips near vdd - |vtp|, which comes later at ff and earlier at ss
* and takes back part of the resistor's corner spread
xdn det ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only holds det low
xdp det ramp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the trip
xon y det vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge
xop y det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
.ends tdc_reset_timer

.subckt tdc_timer_dummy a vdd vss
xpre spare a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the timer input
xdis spare a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the timer input
.ends tdc_timer_dummy

.subckt tdc_reset_nor a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the set buffers
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the set buffers
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x n for the series pair
xp2 y b x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x n for the series pair
.ends tdc_reset_nor

.subckt tdc_set_buf a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fans out to 38 flops
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x n
.ends tdc_set_buf

.subckt tdc start stop
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37
+ vdd vss
* inputs
xstart_in start start_b vdd vss tdc_inv
xstop_in stop stop_b vdd vss tdc_inv
xstop_dummy stop_b vdd vss tdc_timer_dummy

* the start line stays high until after the set is released, so that a stop edge between
* the start falling edge and the end of the reset cannot read a partial code
xstart_gate start_b release s0 vdd vss tdc_nand2
xstop_gate stop_b vdd t0 vdd vss tdc_nand2

* reset from start, whose first gate load is copied on stop_b
* it begins 2.1 to 2.7 ns after the start falling edge, after the logic has captured the word,
* and ends more than 1 ns before the next rising edge
xlate start_b late vdd vss tdc_reset_timer
xwidth0 late width0 vdd vss tdc_delay_inv
xwidth1 width0 width1 vdd vss tdc_inv
xwidth2 width1 later_b vdd vss tdc_inv
xhold0 later_b hold vdd vss tdc_delay_inv
xhold1 hold release vdd vss tdc_delay_inv
xreset late later_b reset vdd vss tdc_reset_nor
xsetb reset setb vdd vss tdc_set_buf
xset setb set vdd vss tdc_set_buf

* delay lines
xstart0 s0 s1 vdd vss tdc_start_stage
xstart1 s1 s2 vdd vss tdc_start_stage
xstart2 s2 s3 vdd vss tdc_start_stage
xstart3 s3 s4 vdd vss tdc_start_stage
xstart4 s4 s5 vdd vss tdc_start_stage
xstart5 s5 s6 vdd vss tdc_start_stage
xstart6 s6 s7 vdd vss tdc_start_stage
xstart7 s7 s8 vdd vss tdc_start_stage
xstart8 s8 s9 vdd vss tdc_start_stage
xstart9 s9 s10 vdd vss tdc_start_stage
xstart10 s10 s11 vdd vss tdc_start_stage
xstart11 s11 s12 vdd vss tdc_start_stage
xstart12 s12 s13 vdd vss tdc_start_stage
xstart13 s13 s14 vdd vss tdc_start_stage
xstart14 s14 s15 vdd vss tdc_start_stage
xstart15 s15 s16 vdd vss tdc_start_stage
xstart16 s16 s17 vdd vss tdc_start_stage
xstart17 s17 s18 vdd vss tdc_start_stage
xstart18 s18 s19 vdd vss tdc_start_stage
xstart19 s19 s20 vdd vss tdc_start_stage
xstart20 s20 s21 vdd vss tdc_start_stage
xstart21 s21 s22 vdd vss tdc_start_stage
xstart22 s22 s23 vdd vss tdc_start_stage
xstart23 s23 s24 vdd vss tdc_start_stage
xstart24 s24 s25 vdd vss tdc_start_stage
xstart25 s25 s26 vdd vss tdc_start_stage
xstart26 s26 s27 vdd vss tdc_start_stage
xstart27 s27 s28 vdd vss tdc_start_stage
xstart28 s28 s29 vdd vss tdc_start_stage
xstart29 s29 s30 vdd vss tdc_start_stage
xstart30 s30 s31 vdd vss tdc_start_stage
xstart31 s31 s32 vdd vss tdc_start_stage
xstart32 s32 s33 vdd vss tdc_start_stage
xstart33 s33 s34 vdd vss tdc_start_stage
xstart34 s34 s35 vdd vss tdc_start_stage
xstart35 s35 s36 vdd vss tdc_start_stage
xstart36 s36 s37 vdd vss tdc_start_stage
xstart37 s37 s38 vdd vss tdc_start_stage
xstop0 t0 t1 vdd vss tdc_stop_stage
xstop1 t1 t2 vdd vss tdc_stop_stage
xstop2 t2 t3 vdd vss tdc_stop_stage
xstop3 t3 t4 vdd vss tdc_stop_stage
xstop4 t4 t5 vdd vss tdc_stop_stage
xstop5 t5 t6 vdd vss tdc_stop_stage
xstop6 t6 t7 vdd vss tdc_stop_stage
xstop7 t7 t8 vdd vss tdc_stop_stage
xstop8 t8 t9 vdd vss tdc_stop_stage
xstop9 t9 t10 vdd vss tdc_stop_stage
xstop10 t10 t11 vdd vss tdc_stop_stage
xstop11 t11 t12 vdd vss tdc_stop_stage
xstop12 t12 t13 vdd vss tdc_stop_stage
xstop13 t13 t14 vdd vss tdc_stop_stage
xstop14 t14 t15 vdd vss tdc_stop_stage
xstop15 t15 t16 vdd vss tdc_stop_stage
xstop16 t16 t17 vdd vss tdc_stop_stage
xstop17 t17 t18 vdd vss tdc_stop_stage
xstop18 t18 t19 vdd vss tdc_stop_stage
xstop19 t19 t20 vdd vss tdc_stop_stage
xstop20 t20 t21 vdd vss tdc_stop_stage
xstop21 t21 t22 vdd vss tdc_stop_stage
xstop22 t22 t23 vdd vss tdc_stop_stage
xstop23 t23 t24 vdd vss tdc_stop_stage
xstop24 t24 t25 vdd vss tdc_stop_stage
xstop25 t25 t26 vdd vss tdc_stop_stage
xstop26 t26 t27 vdd vss tdc_stop_stage
xstop27 t27 t28 vdd vss tdc_stop_stage
xstop28 t28 t29 vdd vss tdc_stop_stage
xstop29 t29 t30 vdd vss tdc_stop_stage
xstop30 t30 t31 vdd vss tdc_stop_stage
xstop31 t31 t32 vdd vss tdc_stop_stage
xstop32 t32 t33 vdd vss tdc_stop_stage
xstop33 t33 t34 vdd vss tdc_stop_stage
xstop34 t34 t35 vdd vss tdc_stop_stage
xstop35 t35 t36 vdd vss tdc_stop_stage
xstop36 t36 t37 vdd vss tdc_stop_stage
xstop37 t37 t38 vdd vss tdc_stop_stage
* spare stages give the last taps the same load as the others
xstart_end s38 s39 vdd vss tdc_start_stage
xstop_end t38 t39 vdd vss tdc_stop_stage

* sampling flops
xflop0 s1 t1 set setb q0 vdd vss tdc_flop
xflop1 s2 t2 set setb q1 vdd vss tdc_flop
xflop2 s3 t3 set setb q2 vdd vss tdc_flop
xflop3 s4 t4 set setb q3 vdd vss tdc_flop
xflop4 s5 t5 set setb q4 vdd vss tdc_flop
xflop5 s6 t6 set setb q5 vdd vss tdc_flop
xflop6 s7 t7 set setb q6 vdd vss tdc_flop
xflop7 s8 t8 set setb q7 vdd vss tdc_flop
xflop8 s9 t9 set setb q8 vdd vss tdc_flop
xflop9 s10 t10 set setb q9 vdd vss tdc_flop
xflop10 s11 t11 set setb q10 vdd vss tdc_flop
xflop11 s12 t12 set setb q11 vdd vss tdc_flop
xflop12 s13 t13 set setb q12 vdd vss tdc_flop
xflop13 s14 t14 set setb q13 vdd vss tdc_flop
xflop14 s15 t15 set setb q14 vdd vss tdc_flop
xflop15 s16 t16 set setb q15 vdd vss tdc_flop
xflop16 s17 t17 set setb q16 vdd vss tdc_flop
xflop17 s18 t18 set setb q17 vdd vss tdc_flop
xflop18 s19 t19 set setb q18 vdd vss tdc_flop
xflop19 s20 t20 set setb q19 vdd vss tdc_flop
xflop20 s21 t21 set setb q20 vdd vss tdc_flop
xflop21 s22 t22 set setb q21 vdd vss tdc_flop
xflop22 s23 t23 set setb q22 vdd vss tdc_flop
xflop23 s24 t24 set setb q23 vdd vss tdc_flop
xflop24 s25 t25 set setb q24 vdd vss tdc_flop
xflop25 s26 t26 set setb q25 vdd vss tdc_flop
xflop26 s27 t27 set setb q26 vdd vss tdc_flop
xflop27 s28 t28 set setb q27 vdd vss tdc_flop
xflop28 s29 t29 set setb q28 vdd vss tdc_flop
xflop29 s30 t30 set setb q29 vdd vss tdc_flop
xflop30 s31 t31 set setb q30 vdd vss tdc_flop
xflop31 s32 t32 set setb q31 vdd vss tdc_flop
xflop32 s33 t33 set setb q32 vdd vss tdc_flop
xflop33 s34 t34 set setb q33 vdd vss tdc_flop
xflop34 s35 t35 set setb q34 vdd vss tdc_flop
xflop35 s36 t36 set setb q35 vdd vss tdc_flop
xflop36 s37 t37 set setb q36 vdd vss tdc_flop
xflop37 s38 t38 set setb q37 vdd vss tdc_flop
.ends tdc
