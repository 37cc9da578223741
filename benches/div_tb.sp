divider at N = ndiv
.include header.spice
.param ndiv=32 slip=0 trel=1n
.include params.spice
.include cells.spice
.include top.spice

.param fin={ndiv*120e6}
.param n31={ndiv==31 ? 1 : 0}
.param pslip={slip==1 ? 1-n31 : n31}

* supplies and bias
vbench vdd 0 {vdd}
vdiv vddd 0 {vdd}
iref vdd vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vfin nfin 0 {fin}

* tank stand-in
vinp sp 0 sin(0.8 0.4 {fin} 0 0 0)
vinn sn 0 sin(0.8 -0.4 {fin} 0 0 0)
rinp sp inp 100
rinn sn inn 100

* logic inputs; with slip=1, p0 flips for one reference period from 30 ns
vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
rrst rsts rst 50
vp0 p0s 0 pwl(0 {n31*vdd} 30n {n31*vdd} 30.05n {pslip*vdd} 38.333n {pslip*vdd} 38.383n {n31*vdd})
rp0 p0s p0 50
vp1 p1s 0 {n31*vdd}
rp1 p1s p1 50
vp2 p2s 0 {n31*vdd}
rp2 p2s p2 50
vp3 p3s 0 {n31*vdd}
rp3 p3s p3 50
vp4 p4s 0 0
rp4 p4s p4 50
vx2 x2s 0 0
rx2 x2s x2 50
vx3 x3s 0 0
rx3 x3s x3 50
vx4 x4s 0 {n31*vdd}
rx4 x4s x4 50
vx5 x5s 0 {(1-n31)*vdd}
rx5 x5s x5 50

xdiv inp inn p0 p1 p2 p3 p4 x2 x3 x4 x5 rst fb o1 vbn vddd 0 divider

* loads: tdc stop and counter clock inputs
xlf_n fbl fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlf_p fbl fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_n o1l o1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlo_p o1l o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.control
tran 5p 56n
let fin = v(nfin)[0]

* feedback edges
meas tran trel when v(rst)=0.9 fall=1
meas tran tfb1 when v(fb)=0.9 rise=1
meas tran tfb3 when v(fb)=0.9 rise=3
meas tran tfb4 when v(fb)=0.9 rise=4
meas tran tfb5 when v(fb)=0.9 rise=5
meas tran tfb6 when v(fb)=0.9 rise=6
let fb_period_ps = (tfb6-tfb5)*1e12
let ndiv = (tfb6-tfb5)*fin
let ndiv_slip = (tfb5-tfb4)*fin
let reset_latency_cycles = (tfb1-trel)*fin
echo "fb_period_ps = $&fb_period_ps"
echo "ndiv = $&ndiv"
echo "ndiv_slip = $&ndiv_slip"
echo "reset_latency_cycles = $&reset_latency_cycles"

* input edge to feedback edge, traced back one stage at a time so that no step spans a period
meas tran tck when v(xdiv.xretime.clk)=0.9 rise=last to=tfb3
meas tran tc4 when v(xdiv.xretime.c4)=0.9 fall=last to=tck
meas tran to1f when v(o1)=0.9 fall=last to=tc4
let q1d = v(xdiv.xcell1.q1p)-v(xdiv.xcell1.q1n)
let vind = v(inp)-v(inn)
meas tran tq1 when q1d=0 fall=last to=to1f
meas tran tin when vind=0 rise=last to=tq1
let input_to_fb_ps = (tfb3-tin)*1e12
let retime_delay_ps = (tfb3-to1f)*1e12
echo "input_to_fb_ps = $&input_to_fb_ps"
echo "retime_delay_ps = $&retime_delay_ps"

* retime data: cell 2 mo against a ripple through cells 2 to 4 and 2 to 5
meas tran tmo2 when v(xdiv.mo2)=0.9 rise=3
meas tran tl1 when v(o1)=0.9 rise=last to=tmo2
let mo2_delay_ps = (tmo2-tl1)*1e12
echo "mo2_delay_ps = $&mo2_delay_ps"
meas tran t5 when v(xdiv.o5)=0.9 rise=3
meas tran t4 when v(xdiv.o4)=0.9 rise=last to=t5
meas tran t3 when v(xdiv.o3)=0.9 rise=last to=t4
meas tran t2 when v(xdiv.o2)=0.9 rise=last to=t3
meas tran t1 when v(o1)=0.9 rise=last to=t2
let ripple3_delay_ps = (t4-t1)*1e12
let ripple4_delay_ps = (t5-t1)*1e12
echo "ripple3_delay_ps = $&ripple3_delay_ps"
echo "ripple4_delay_ps = $&ripple4_delay_ps"

* divider supply over one feedback period
meas tran idiv avg i(vdiv) from=tfb5 to=tfb6
let power_mw = -idiv*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"
.endc
.end
