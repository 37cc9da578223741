dco settling after start-up, with the loop's own bias, loads and start
.include header.spice
.include cells.spice
.include top.spice
.param coarse=256 fine=512 i1code=28 ndiv=32 release=22.09n stop=68.5n
.include params.spice

.csparam stop_time={stop}

vsupply vsource 0 {vdd}
rsupply vsource vdd 0.5
* code bits through 100 ohm, from zero at the operating point like the logic bridges
.param bitc0={vdd*(floor(coarse/1)-2*floor(coarse/2))}
.param bitc1={vdd*(floor(coarse/2)-2*floor(coarse/4))}
.param bitc2={vdd*(floor(coarse/4)-2*floor(coarse/8))}
.param bitc3={vdd*(floor(coarse/8)-2*floor(coarse/16))}
.param bitc4={vdd*(floor(coarse/16)-2*floor(coarse/32))}
.param bitc5={vdd*(floor(coarse/32)-2*floor(coarse/64))}
.param bitc6={vdd*(floor(coarse/64)-2*floor(coarse/128))}
.param bitc7={vdd*(floor(coarse/128)-2*floor(coarse/256))}
.param bitc8={vdd*(floor(coarse/256)-2*floor(coarse/512))}
.param bitf0={vdd*(floor(fine/1)-2*floor(fine/2))}
.param bitf1={vdd*(floor(fine/2)-2*floor(fine/4))}
.param bitf2={vdd*(floor(fine/4)-2*floor(fine/8))}
.param bitf3={vdd*(floor(fine/8)-2*floor(fine/16))}
.param bitf4={vdd*(floor(fine/16)-2*floor(fine/32))}
.param bitf5={vdd*(floor(fine/32)-2*floor(fine/64))}
.param bitf6={vdd*(floor(fine/64)-2*floor(fine/128))}
.param bitf7={vdd*(floor(fine/128)-2*floor(fine/256))}
.param bitf8={vdd*(floor(fine/256)-2*floor(fine/512))}
.param bitf9={vdd*(floor(fine/512)-2*floor(fine/1024))}
vc0 sc0 0 pwl(0 0 31p 0 71p {bitc0})
vc1 sc1 0 pwl(0 0 31p 0 71p {bitc1})
vc2 sc2 0 pwl(0 0 31p 0 71p {bitc2})
vc3 sc3 0 pwl(0 0 31p 0 71p {bitc3})
vc4 sc4 0 pwl(0 0 31p 0 71p {bitc4})
vc5 sc5 0 pwl(0 0 31p 0 71p {bitc5})
vc6 sc6 0 pwl(0 0 31p 0 71p {bitc6})
vc7 sc7 0 pwl(0 0 31p 0 71p {bitc7})
vc8 sc8 0 pwl(0 0 31p 0 71p {bitc8})
vf0 sf0 0 pwl(0 0 31p 0 71p {bitf0})
vf1 sf1 0 pwl(0 0 31p 0 71p {bitf1})
vf2 sf2 0 pwl(0 0 31p 0 71p {bitf2})
vf3 sf3 0 pwl(0 0 31p 0 71p {bitf3})
vf4 sf4 0 pwl(0 0 31p 0 71p {bitf4})
vf5 sf5 0 pwl(0 0 31p 0 71p {bitf5})
vf6 sf6 0 pwl(0 0 31p 0 71p {bitf6})
vf7 sf7 0 pwl(0 0 31p 0 71p {bitf7})
vf8 sf8 0 pwl(0 0 31p 0 71p {bitf8})
vf9 sf9 0 pwl(0 0 31p 0 71p {bitf9})
rc0 sc0 c0 100
rc1 sc1 c1 100
rc2 sc2 c2 100
rc3 sc3 c3 100
rc4 sc4 c4 100
rc5 sc5 c5 100
rc6 sc6 c6 100
rc7 sc7 c7 100
rc8 sc8 c8 100
rf0 sf0 f0 100
rf1 sf1 f1 100
rf2 sf2 f2 100
rf3 sf3 f3 100
rf4 sf4 f4 100
rf5 sf5 f5 100
rf6 sf6 f6 100
rf7 sf7 f7 100
rf8 sf8 f8 100
rf9 sf9 f9 100

* i1 code bits
.param bitd0={vdd*(floor(i1code/1)-2*floor(i1code/2))}
.param bitd1={vdd*(floor(i1code/2)-2*floor(i1code/4))}
.param bitd2={vdd*(floor(i1code/4)-2*floor(i1code/8))}
.param bitd3={vdd*(floor(i1code/8)-2*floor(i1code/16))}
.param bitd4={vdd*(floor(i1code/16)-2*floor(i1code/32))}
.param bitd5={vdd*(floor(i1code/32)-2*floor(i1code/64))}
vd0 d0 0 pwl(0 0 31p 0 71p {bitd0})
vd1 d1 0 pwl(0 0 31p 0 71p {bitd1})
vd2 d2 0 pwl(0 0 31p 0 71p {bitd2})
vd3 d3 0 pwl(0 0 31p 0 71p {bitd3})
vd4 d4 0 pwl(0 0 31p 0 71p {bitd4})
vd5 d5 0 pwl(0 0 31p 0 71p {bitd5})

* the divider program for N, cell 5 last at 32 and cell 4 at 31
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

* divider reset from the logic, released at the time given
.param held={vdd*(release>0)}
vrst rst 0 pwl(0 0 31p 0 71p {held} {release+1p} {held} {release+41p} 0)

xiref vbn vbp vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac
xdco ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 i1 vbp vdd 0 dco
xbuf ta tb outp outn vbn vdd 0 buf_cml
xdiv ta tb p0 p1 p2 p3 p4 x2 x3 x4 x5 rst fb o1 vbn vdd 0 divider
xcount o1 0 0 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 vdd 0 counter
cwfb fb 0 20f $ wire estimate

* sampling switch on each output
xswitchp sample outp 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.6
xswitchn sample outn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.6
cwoutp outp 0 50f $ wire estimate
cwoutn outn 0 50f $ wire estimate
rsample sample 0 1k

.ic v(ta)=1.1 v(tb)=0.7
* the counter's toggle stages are bistable at the operating point, and at ff and -40 c gmin
* stepping does not settle them; they start cleared, as after clr
.ic v(k0)=0 v(k1)=0 v(k2)=0 v(k3)=0 v(k4)=0 v(k5)=0 v(k6)=0 v(k7)=0 v(k8)=0 v(k9)=0 v(k10)=0 v(k11)=0

.options method=trap noopiter klu
.control
save v(ta) v(tb) v(vbp) v(vbn) v(i1) v(xdco.ct)
tran 5p $&stop_time 0 5p
set wr_vecnames
let vd = v(ta)-v(tb)
wrdata tank.wrdata vd
wrdata bias.wrdata v(vbp) v(vbn) v(i1) v(xdco.ct)
rusage all
.endc
.end
