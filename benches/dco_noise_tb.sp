dco noise currents into the tank nodes at bias points of the cycle, in the loop's bias and loads
.include header.spice
.include cells.spice
.include top.spice
.param coarse=307 fine=128 i1code=24 freq=3.84e9
.include params.spice

.csparam tank_freq={freq}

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

* lock high, the vbp filter in circuit
vlock slock 0 {vdd}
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

* The thermal noise of 1 Gohm is a current into I1, and through the same sensitivities it gives
* the pushing of I1, to compare with the frequency step between two I1 codes.
rpushing i1 0 1g

* The tank nodes and the pair's sources are held at a point of the cycle, and their currents are
* the outputs, with every difference of two for the cross spectra. The centre tap is held at the
* same point through 1 kH, which sets its bias and leaves it free at every noise frequency.
vta ta 0 dc 1 ac 1
vtb tb 0 dc 1
vsa xdco.xfine.sa 0 dc 0.3
vsb xdco.xfine.sb 0 dc 0.3
vct holdct 0 dc 1
lct holdct xdco.ct 1k
hcurrentta nta 0 vta 1
hcurrenttb ntb 0 vtb 1
hcurrentsa nsa 0 vsa 1
hcurrentsb nsb 0 vsb 1
edifferencetatb dtatb 0 nta ntb 1
edifferencetasa dtasa 0 nta nsa 1
edifferencetasb dtasb 0 nta nsb 1
edifferencetbsa dtbsa 0 ntb nsa 1
edifferencetbsb dtbsb 0 ntb nsb 1
edifferencesasb dsasb 0 nsa nsb 1

* klu breaks .noise
.options sparse
.control
set filetype=ascii
.include points.spice
foreach point $points
  let level = bias_ta[$point]
  alter vta dc = $&level
  let level = bias_tb[$point]
  alter vtb dc = $&level
  let level = bias_sa[$point]
  alter vsa dc = $&level
  let level = bias_sb[$point]
  alter vsb dc = $&level
  let level = bias_ct[$point]
  alter vct dc = $&level
  foreach output nta ntb nsa nsb dtatb dtasa dtasb dtbsa dtbsb dsasb
    noise v($output) vta lin 2 1e6 1e7 1
    setplot previous
    write noise_{$point}_{$output}_low.raw
    noise v($output) vta lin 1 $&tank_freq $&tank_freq 1
    write noise_{$point}_{$output}_high.raw
    * every plot goes to a file and is dropped, since the plots of 320 analyses pass 10 GB
    setplot const
    destroy all
  end
end
.endc
.end
