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
vc0 sc0 0 {bitc0}
vc1 sc1 0 {bitc1}
vc2 sc2 0 {bitc2}
vc3 sc3 0 {bitc3}
vc4 sc4 0 {bitc4}
vc5 sc5 0 {bitc5}
vc6 sc6 0 {bitc6}
vc7 sc7 0 {bitc7}
vc8 sc8 0 {bitc8}
vg0 sg0 0 {bitg0}
vg1 sg1 0 {bitg1}
vg2 sg2 0 {bitg2}
vg3 sg3 0 {bitg3}
vg4 sg4 0 {bitg4}
vg5 sg5 0 {bitg5}
vg6 sg6 0 {bitg6}
vg7 sg7 0 {bitg7}
vg8 sg8 0 {bitg8}
vg9 sg9 0 {bitg9}
vg10 sg10 0 {bitg10}
vg11 sg11 0 {bitg11}
vg12 sg12 0 {bitg12}
vg13 sg13 0 {bitg13}
vg14 sg14 0 {bitg14}
vg15 sg15 0 {bitg15}
vg16 sg16 0 {bitg16}
vg17 sg17 0 {bitg17}
vg18 sg18 0 {bitg18}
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
