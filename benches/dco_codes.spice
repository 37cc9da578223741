* code bits through 100 ohm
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
vc0 sc0 0 {bitc0}
vc1 sc1 0 {bitc1}
vc2 sc2 0 {bitc2}
vc3 sc3 0 {bitc3}
vc4 sc4 0 {bitc4}
vc5 sc5 0 {bitc5}
vc6 sc6 0 {bitc6}
vc7 sc7 0 {bitc7}
vc8 sc8 0 {bitc8}
vf0 sf0 0 {bitf0}
vf1 sf1 0 {bitf1}
vf2 sf2 0 {bitf2}
vf3 sf3 0 {bitf3}
vf4 sf4 0 {bitf4}
vf5 sf5 0 {bitf5}
vf6 sf6 0 {bitf6}
vf7 sf7 0 {bitf7}
vf8 sf8 0 {bitf8}
vf9 sf9 0 {bitf9}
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
