dco reference spur: fine-code updates and a supply droop at each reference edge, divider running
.include header.spice
.include cells.spice
.include top.spice
.param i1code=46 ndiv=32 max_step=5p
.param stop_time=100n
.include params.spice
.include stimulus.spice

.csparam run_stop={stop_time}
.csparam run_step={max_step}

* supply through its source resistance
rsupply source vdd 0.5

* i1 code bits
.param bitd0={vdd*(floor(i1code/1)-2*floor(i1code/2))}
.param bitd1={vdd*(floor(i1code/2)-2*floor(i1code/4))}
.param bitd2={vdd*(floor(i1code/4)-2*floor(i1code/8))}
.param bitd3={vdd*(floor(i1code/8)-2*floor(i1code/16))}
.param bitd4={vdd*(floor(i1code/16)-2*floor(i1code/32))}
.param bitd5={vdd*(floor(i1code/32)-2*floor(i1code/64))}
vd0 sd0 0 {bitd0}
vd1 sd1 0 {bitd1}
vd2 sd2 0 {bitd2}
vd3 sd3 0 {bitd3}
vd4 sd4 0 {bitd4}
vd5 sd5 0 {bitd5}
rd0 sd0 d0 100
rd1 sd1 d1 100
rd2 sd2 d2 100
rd3 sd3 d3 100
rd4 sd4 d4 100
rd5 sd5 d5 100

* divider program, cell 5 last at 32 and cell 4 at 31
.param n32={floor(ndiv/32)}
vp0 p0 0 {vdd*(1-n32)}
vp1 p1 0 {vdd*(1-n32)}
vp2 p2 0 {vdd*(1-n32)}
vp3 p3 0 {vdd*(1-n32)}
vp4 p4 0 0
vx2 x2 0 0
vx3 x3 0 0
vx4 x4 0 {vdd*(1-n32)}
vx5 x5 0 {vdd*n32}
vrst rst 0 0

* lock rises once the bias has settled and opens the vbp filter, as in the part
vlock slock 0 pwl(0 0 20n 0 20.04n {vdd})
rlock slock lock 100
xiref vbn vbp lock vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac
xdco ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vbp vdd 0 dco
xbuf ta tb outp outn vbn vdd 0 buf_cml
xdiv ta tb p0 p1 p2 p3 p4 x2 x3 x4 x5 rst fb o1 vbn vdd 0 divider

* sampling switch on each output
xswitchp sample outp 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.6
xswitchn sample outn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.6
cwoutp outp 0 50f $ wire estimate
cwoutn outn 0 50f $ wire estimate
rsample sample 0 1k

.ic v(ta)=1.1 v(tb)=0.7

.options method=trap noopiter klu
.control
save v(ta) v(tb) v(vdd) v(fb)
tran $&run_step $&run_stop 0 $&run_step
let step_ps = run_step*1e12
echo "max_step_ps = $&step_ps"
let vd = v(ta)-v(tb)
wrdata tank.wrdata vd
wrdata supply.wrdata v(vdd)
.endc
.end
