gated ripple counter on the first divider cell, W = 8
.include header.spice
.param ndiv=32
.include params.spice
.include cells.spice
.include top.spice

.param fin={ndiv*120e6}
.param n31={ndiv==31 ? 1 : 0}
.param tgate=3n
.param width={8/120e6}

vbench vdd 0 {vdd}
vcnt vddc 0 {vdd}
iref vdd vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vndiv nndiv 0 {ndiv}

vinp sp 0 sin(0.8 0.4 {fin} 0 0 0)
vinn sn 0 sin(0.8 -0.4 {fin} 0 0 0)
rinp sp inp 100
rinn sn inn 100

vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rsts rst 50
vp0 p0 0 {n31*vdd}
vp1 p1 0 {n31*vdd}
vp2 p2 0 {n31*vdd}
vp3 p3 0 {n31*vdd}
vp4 p4 0 0
vx2 x2 0 0
vx3 x3 0 0
vx4 x4 0 {n31*vdd}
vx5 x5 0 {(1-n31)*vdd}
xdiv inp inn p0 p1 p2 p3 p4 x2 x3 x4 x5 rst fb o1 vbn vdd 0 divider

* gate from the reference domain, 50 ps edges
vclr clrs 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rclr clrs clr 50
ven ens 0 pwl(0 0 {tgate} 0 {tgate+50p} {vdd} {tgate+width} {vdd} {tgate+width+50p} 0)
ren ens en 50
xcnt o1 en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vddc 0 counter

.control
tran 5p 74n
meas tran b0 find v(q0) at=73n
meas tran b1 find v(q1) at=73n
meas tran b2 find v(q2) at=73n
meas tran b3 find v(q3) at=73n
meas tran b4 find v(q4) at=73n
meas tran b5 find v(q5) at=73n
meas tran b6 find v(q6) at=73n
meas tran b7 find v(q7) at=73n
meas tran b8 find v(q8) at=73n
meas tran b9 find v(q9) at=73n
meas tran b10 find v(q10) at=73n
meas tran b11 find v(q11) at=73n
let count = (b0 gt 0.9)*1 + (b1 gt 0.9)*2 + (b2 gt 0.9)*4 + (b3 gt 0.9)*8 + (b4 gt 0.9)*16 + (b5 gt 0.9)*32 + (b6 gt 0.9)*64 + (b7 gt 0.9)*128 + (b8 gt 0.9)*256 + (b9 gt 0.9)*512 + (b10 gt 0.9)*1024 + (b11 gt 0.9)*2048
let expected = 8*floor(v(nndiv)[0]/2)
echo "count = $&count"
echo "expected = $&expected"
meas tran icnt avg i(vcnt) from=5n to=65n
let power_mw = -icnt*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"
.endc
.end
