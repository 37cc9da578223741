first divider cell alone
.include header.spice
.param fin=3.84e9 amp=0.8 p0=0 mi=0
.include params.spice
.include cells.spice

vbench vdd 0 {vdd}
vcell vddc 0 {vdd}
iref vdd vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vfin nfin 0 {fin}

* tank stand-in, amp is the differential peak
vinp sp 0 sin(0.8 {amp/2} {fin} 0 0 0)
vinn sn 0 sin(0.8 {-amp/2} {fin} 0 0 0)
rinp sp inp 100
rinn sn inn 100

vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rsts rst 50
vmi mis 0 {mi*vdd}
rmi mis mil 50
vp0 p0s 0 {p0*vdd}
rp0 p0s p0l 50
xcell inp inn mil p0l rst o mo vbn vddc 0 div_cml

* loads: the next cell, retime and counter clock inputs plus wire
xl1_n l1 o 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1_p l1 o vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl2_n l2 o 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl2_p l2 o vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl3_n l3 o 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl3_p l3 o vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cwo o 0 15f

.control
tran 5p 16n
let fin = v(nfin)[0]
let tin = 1/fin

* output period and duty over ten periods
meas tran t1 when v(o)=0.9 rise=6
meas tran t2 when v(o)=0.9 rise=16
meas tran tf when v(o)=0.9 fall=6
let o_period_ps = (t2-t1)/10*1e12
let duty_pct = 100*(tf-t1)/(o_period_ps*1e-12)
echo "o_period_ps = $&o_period_ps"
echo "duty_pct = $&duty_pct"

* input edge to o rising edge
let q1d = v(xcell.q1p)-v(xcell.q1n)
let vind = v(inp)-v(inn)
meas tran tq when q1d=0 rise=last to=t2
meas tran tin1 when vind=0 rise=last to=tq
let clock_to_o_ps = (t2-tin1)*1e12
echo "clock_to_o_ps = $&clock_to_o_ps"

* supply of the cell with its converters
meas tran icell avg i(vcell) from=t1 to=t2
let power_mw = -icell*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"

* input capacitance of one side at the fundamental, over twenty input cycles
let tend = t2
let tbeg = tend-20*tin
let w = 2*pi*fin
let iin = (v(sp)-v(inp))/100
let vac = v(inp)-0.8
let is = iin*sin(w*time)
let ic = iin*cos(w*time)
let vs = vac*sin(w*time)
let vc = vac*cos(w*time)
meas tran ais integ is from=tbeg to=tend
meas tran aic integ ic from=tbeg to=tend
meas tran avs integ vs from=tbeg to=tend
meas tran avc integ vc from=tbeg to=tend
let cin_ff = 1e15*(aic*avs-ais*avc)/(avs*avs+avc*avc)/w
echo "cin_ff = $&cin_ff"
.endc
.end
