edge slews of the reference buffer, the tdc's first stages and the retime at their trip points
.include header.spice
.include cells.spice
.param edge=200p fin=3.84e9 trel=0.5n ref_rise=1.3n stop_time=2.5n max_step=2p
.include params.spice

.csparam stop_value={stop_time}
.csparam step_value={max_step}

vsupply vdd 0 {vdd}

.subckt bridge_gate a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bridge_gate

* reference through 50 ohm; it starts low, where the tdc's operating point already has its
* reset released, so the rising edge can come before the first feedback edge
vref source 0 pwl(0 0 {ref_rise} 0 {ref_rise+edge} {vdd})
rsource source in 50
cpad in 0 0.5p
rd0 0 d0 100
rd1 0 d1 100
rd2 0 d2 100
xbuf in d0 d1 d2 refb vdd 0 ref_buf
cwrefb refb 0 20f
xrefb_bridge refb vdd 0 bridge_gate

* divider cells 1 and 2 with cell 2 as the last cell, as in the retime margin bench
iref vdd vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vinp sp 0 sin(0.8 0.4 {fin} 0 0 0)
vinn sn 0 sin(0.8 -0.4 {fin} 0 0 0)
rinp sp inp 100
rinn sn inn 100
vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
rrst rsts rst 50
xcell1 inp inn mo2 0 rst o1 mo1 vbn vdd 0 div_cml
xcell2 o1 0 0 vdd rst o2 mo2 vdd 0 div_tspc
xretime mo2 o1 rst fb vdd 0 retime
cwo1 o1 0 15f
cwmo2 mo2 0 5f

* fb carries the wire of the divider and of the level above, the tdc stop and the logic
cwfb fb 0 30f
xfb_bridge fb vdd 0 bridge_gate

xtdc refb fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 vdd 0 tdc

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran $&step_value $&stop_value 0 $&step_value
wrdata edges.wrdata v(in) v(xbuf.mid) v(xbuf.dith) v(xbuf.late) v(refb)
+ v(xtdc.start_b) v(xtdc.s0) v(xtdc.xstart0.m) v(xtdc.s1)
+ v(xretime.c1) v(xretime.c2) v(xretime.c3) v(xretime.c4) v(xretime.c5) v(xretime.c6)
+ v(xretime.c7) v(xretime.c8) v(xretime.clk) v(xretime.clkb) v(xretime.s1) v(xretime.s2) v(fb)
+ v(xtdc.stop_b) v(xtdc.t0) v(xtdc.xstop0.m) v(xtdc.t1)
.endc
.end
