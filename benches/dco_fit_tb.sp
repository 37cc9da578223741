dco frequency in the loop's own bias and loads
.include header.spice
.include cells.spice
.include top.spice
.param coarse=256 fine=512 i1code=28 ndiv=32
.include params.spice

vsupply vdd 0 {vdd}
.include benches/dco_codes.spice

* i1 code bits
.param bitd0={vdd*(floor(i1code/1)-2*floor(i1code/2))}
.param bitd1={vdd*(floor(i1code/2)-2*floor(i1code/4))}
.param bitd2={vdd*(floor(i1code/4)-2*floor(i1code/8))}
.param bitd3={vdd*(floor(i1code/8)-2*floor(i1code/16))}
.param bitd4={vdd*(floor(i1code/16)-2*floor(i1code/32))}
.param bitd5={vdd*(floor(i1code/32)-2*floor(i1code/64))}
vd0 d0 0 {bitd0}
vd1 d1 0 {bitd1}
vd2 d2 0 {bitd2}
vd3 d3 0 {bitd3}
vd4 d4 0 {bitd4}
vd5 d5 0 {bitd5}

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
vrst rst 0 0

xiref vbn vbp vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac
xdco ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 i1 vbp vdd 0 dco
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
save v(ta) v(tb)
tran 5p 16n 0 5p
let vd = v(ta)-v(tb)
meas tran t1 when vd=0 rise=1 from=8n
meas tran t2 when vd=0 rise=29 from=8n
let f_ghz = 28/(t2-t1)/1e9
print f_ghz
.endc
.end
