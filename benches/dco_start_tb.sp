dco start-up from a small kick, with the real bias, i1 dac, output buffer and its load
.include header.spice
.include cells.spice
.include top.spice
.param coarse=305 fine=128 i1code=63 stop=20n
.param window_from=14n window_to=20n
.include params.spice

.csparam stop_time={stop}
.csparam from_time={window_from}
.csparam to_time={window_to}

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

* lock low, the vbp filter bypassed as through calibration
vlock slock 0 0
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
ikick ta tb pulse(0 1m 0.1n 20p 20p 100p 1)

.options method=trap noopiter
.control
save v(ta) v(tb) v(outp) v(outn)
tran 5p $&stop_time 0 5p
let vd = v(ta)-v(tb)
let vcm = (v(ta)+v(tb))/2
let vout = v(outp)-v(outn)
meas tran vmax max vd from=$&from_time to=$&to_time
meas tran vmin min vd from=$&from_time to=$&to_time
meas tran common avg vcm from=$&from_time to=$&to_time
meas tran outmax max vout from=$&from_time to=$&to_time
meas tran t1 when vd=0 rise=1 from=$&from_time
meas tran t2 when vd=0 rise=11 from=$&from_time
let amplitude = (vmax-vmin)/2
let threshold = 0.9*vmax
meas tran tup when vd=$&threshold rise=1
let start_ns = tup*1e9
let f_ghz = 10/(t2-t1)/1e9
echo "amplitude_v = $&amplitude"
echo "start_ns = $&start_ns"
echo "common_mode_v = $&common"
echo "output_peak_v = $&outmax"
echo "f_ghz = $&f_ghz"
rusage all
.endc
.end
