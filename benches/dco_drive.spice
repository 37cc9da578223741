* supply, the loop's own bias and the i1 code
vsupply vdd 0 {vdd}
xiref vbn vbp vdd 0 iref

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
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac

.include benches/dco_codes.spice

xdco ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 i1 vbp vdd 0 dco

* the divider and buffer inputs, as their benches measured them (35 and 26 ff a side)
cloada ta 0 61f
cloadb tb 0 61f

* start the operating point near the bias, otherwise gmin stepping drives the varactor model out of range
.nodeset v(ta)=1.0 v(tb)=1.0 v(xdco.ct)=1.0 v(xdco.xfine.sa)=0.35 v(xdco.xfine.sb)=0.35 v(xdco.xfine.rung5)=0.7
