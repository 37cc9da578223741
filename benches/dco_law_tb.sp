dco law: a schedule of coarse and fine codes at one i1 code, in the loop's bias and loads
.include header.spice
.include cells.spice
.include top.spice
.param i1code=28 ndiv=32 max_step=5p trace_divider=0
.param stop_time=20n window_from=5n window_to=8n
.include params.spice
.include schedule.spice

.csparam run_stop={stop_time}
.csparam run_step={max_step}
.csparam from_time={window_from}
.csparam to_time={window_to}
.csparam supply_voltage={vdd}
.csparam divider_delay={trace_divider}

vsupply vdd 0 {vdd}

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

* lock low, the vbp filter bypassed as through calibration
vlock slock 0 0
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
save v(ta) v(tb) v(fb) v(o1) v(xdiv.xretime.clk) v(xdiv.xretime.c4) v(xdiv.xcell1.q1p) v(xdiv.xcell1.q1n)
tran $&run_step $&run_stop 0 $&run_step
let step_ps = run_step*1e12
echo "max_step_ps = $&step_ps"

let vd = v(ta)-v(tb)
let vcm = (v(ta)+v(tb))/2
wrdata tank.wrdata vd
wrdata divider.wrdata v(o1) v(fb)

* amplitude and common mode in the first window
meas tran vmax max vd from=$&from_time to=$&to_time
meas tran vmin min vd from=$&from_time to=$&to_time
meas tran common avg vcm from=$&from_time to=$&to_time
let amplitude = (vmax-vmin)/2
echo "amplitude_v = $&amplitude"
echo "common_mode_v = $&common"

* tank edge to feedback edge, traced back one stage at a time as in the divider bench
if divider_delay > 0
  let half = supply_voltage/2
  meas tran tfb when v(fb)=$&half rise=last
  meas tran tck when v(xdiv.xretime.clk)=$&half rise=last to=tfb
  meas tran tc4 when v(xdiv.xretime.c4)=$&half fall=last to=tck
  meas tran to1f when v(o1)=$&half fall=last to=tc4
  let q1d = v(xdiv.xcell1.q1p)-v(xdiv.xcell1.q1n)
  meas tran tq1 when q1d=0 fall=last to=to1f
  meas tran tin when vd=0 rise=last to=tq1
  let input_to_fb_ps = (tfb-tin)*1e12
  echo "input_to_fb_ps = $&input_to_fb_ps"
end
.endc
.end
