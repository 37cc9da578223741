dco settling after start-up, with the loop's own bias, loads and start
.include header.spice
.include cells.spice
.include top.spice
.param coarse=256 fine=128 i1code=28 ndiv=32 release=22.09n stop=68.5n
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
* fine code decoded to the 19 group inputs, as the logic decodes it
.param bitg0={vdd*(floor(fine/1)-2*floor(fine/2))}
.param bitg1={vdd*(floor(fine/2)-2*floor(fine/4))}
.param bitg2={vdd*(floor(fine/4)-2*floor(fine/8))}
.param bitg3={vdd*(floor(fine/8)-2*floor(fine/16))}
.param bitg4={vdd*(floor(fine/16) >= 1)}
.param bitg5={vdd*(floor(fine/16) >= 2)}
.param bitg6={vdd*(floor(fine/16) >= 3)}
.param bitg7={vdd*(floor(fine/16) >= 4)}
.param bitg8={vdd*(floor(fine/16) >= 5)}
.param bitg9={vdd*(floor(fine/16) >= 6)}
.param bitg10={vdd*(floor(fine/16) >= 7)}
.param bitg11={vdd*(floor(fine/16) >= 8)}
.param bitg12={vdd*(floor(fine/16) >= 9)}
.param bitg13={vdd*(floor(fine/16) >= 10)}
.param bitg14={vdd*(floor(fine/16) >= 11)}
.param bitg15={vdd*(floor(fine/16) >= 12)}
.param bitg16={vdd*(floor(fine/16) >= 13)}
.param bitg17={vdd*(floor(fine/16) >= 14)}
.param bitg18={vdd*(floor(fine/16) >= 15)}
vc0 sc0 0 pwl(0 0 31p 0 71p {bitc0})
vc1 sc1 0 pwl(0 0 31p 0 71p {bitc1})
vc2 sc2 0 pwl(0 0 31p 0 71p {bitc2})
vc3 sc3 0 pwl(0 0 31p 0 71p {bitc3})
vc4 sc4 0 pwl(0 0 31p 0 71p {bitc4})
vc5 sc5 0 pwl(0 0 31p 0 71p {bitc5})
vc6 sc6 0 pwl(0 0 31p 0 71p {bitc6})
vc7 sc7 0 pwl(0 0 31p 0 71p {bitc7})
vc8 sc8 0 pwl(0 0 31p 0 71p {bitc8})
vg0 sg0 0 pwl(0 0 31p 0 71p {bitg0})
vg1 sg1 0 pwl(0 0 31p 0 71p {bitg1})
vg2 sg2 0 pwl(0 0 31p 0 71p {bitg2})
vg3 sg3 0 pwl(0 0 31p 0 71p {bitg3})
vg4 sg4 0 pwl(0 0 31p 0 71p {bitg4})
vg5 sg5 0 pwl(0 0 31p 0 71p {bitg5})
vg6 sg6 0 pwl(0 0 31p 0 71p {bitg6})
vg7 sg7 0 pwl(0 0 31p 0 71p {bitg7})
vg8 sg8 0 pwl(0 0 31p 0 71p {bitg8})
vg9 sg9 0 pwl(0 0 31p 0 71p {bitg9})
vg10 sg10 0 pwl(0 0 31p 0 71p {bitg10})
vg11 sg11 0 pwl(0 0 31p 0 71p {bitg11})
vg12 sg12 0 pwl(0 0 31p 0 71p {bitg12})
vg13 sg13 0 pwl(0 0 31p 0 71p {bitg13})
vg14 sg14 0 pwl(0 0 31p 0 71p {bitg14})
vg15 sg15 0 pwl(0 0 31p 0 71p {bitg15})
vg16 sg16 0 pwl(0 0 31p 0 71p {bitg16})
vg17 sg17 0 pwl(0 0 31p 0 71p {bitg17})
vg18 sg18 0 pwl(0 0 31p 0 71p {bitg18})
rc0 sc0 c0 100
rc1 sc1 c1 100
rc2 sc2 c2 100
rc3 sc3 c3 100
rc4 sc4 c4 100
rc5 sc5 c5 100
rc6 sc6 c6 100
rc7 sc7 c7 100
rc8 sc8 c8 100
rg0 sg0 g0 100
rg1 sg1 g1 100
rg2 sg2 g2 100
rg3 sg3 g3 100
rg4 sg4 g4 100
rg5 sg5 g5 100
rg6 sg6 g6 100
rg7 sg7 g7 100
rg8 sg8 g8 100
rg9 sg9 g9 100
rg10 sg10 g10 100
rg11 sg11 g11 100
rg12 sg12 g12 100
rg13 sg13 g13 100
rg14 sg14 g14 100
rg15 sg15 g15 100
rg16 sg16 g16 100
rg17 sg17 g17 100
rg18 sg18 g18 100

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

* lock low, the vbp filter bypassed as through calibration
vlock slock 0 0
rlock slock lock 100
xiref vbn vbp lock vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac
xdco ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vbp vdd 0 dco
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
