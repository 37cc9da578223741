dco impulse sensitivity: charge kicks into ta across one cycle, in the loop's bias and loads
.include header.spice
.include cells.spice
.include top.spice
.param coarse=307 fine=128 i1code=24 max_step=5p stop=120n
.include params.spice

.csparam run_stop={stop}
.csparam run_step={max_step}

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

* lock rises once the bias has settled and opens the vbp filter, as in the part
vlock slock 0 pwl(0 0 20n 0 20.04n {vdd})
rlock slock lock 100
xiref vbn vbp lock vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac
xdco ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vbp vdd 0 dco
xbuf ta tb outp outn vbn vdd 0 buf_cml

* the divider's input, as its bench measured it
cdividera ta 0 35f
cdividerb tb 0 35f

* sampling switch on each output
xswitchp sample outp 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.6
xswitchn sample outn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.6
cwoutp outp 0 50f $ wire estimate
cwoutn outn 0 50f $ wire estimate
rsample sample 0 1k

* start-up kick
istart ta tb pulse(0 1m 0.1n 20p 20p 100p 1)

* Charge kicks and current steps into ta and into the pair's source, reached by its flattened
* name, from kicks.spice. The reference run carries the same sources at zero, so that both runs
* break their steps at the same times.
.include kicks.spice

.options method=trap noopiter
.control
save v(ta) v(tb) v(xdco.ct) v(xdco.xfine.sa) v(xdco.xfine.sb)
tran $&run_step $&run_stop 0 $&run_step
let step_ps = run_step*1e12
echo "max_step_ps = $&step_ps"
let vd = v(ta)-v(tb)
wrdata tank.wrdata vd v(ta) v(tb) v(xdco.ct) v(xdco.xfine.sa) v(xdco.xfine.sb)
rusage all
.endc
.end
