iref vbp filter: corner, bypass, and the step on vbp as lock rises, with the dco's top source and the i1 dac on vbp
.include header.spice
.include cells.spice
.param i1code=46 lock_at=40n stop=200n
.include params.spice

.csparam stop_time={stop}

vsupply vdd 0 {vdd}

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

* the operating points hold lock through vhold, the transient raises it at lock_at
vhold hold 0 dc 0
vlock slock hold pwl(0 0 {lock_at} 0 {lock_at+40p} {vdd})
rlock slock lock 100
xiref vbn vbp lock vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac

* the fine cell's diode and the top source, its drain at the tank's centre tap
xdiode i1 i1 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xtop ct vbp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.5 nf=80 ad=92.8 as=95.12 pd=663.2 ps=679.78
vct ct 0 1.1

* a test current into the diode's node for the filter's response
itest 0 xiref.vbpdiode dc 0 ac 1

.options method=trap
.control
* bypass closed
op
let bypass_ohm = 1/@m.xiref.xbypass.msky130_fd_pr__nfet_01v8[gds]
let vbp_v = v(vbp)
let below_vdd_v = v(vdd) - v(vbp)
echo "bypass_ohm = $&bypass_ohm"
echo "vbp_v = $&vbp_v"
echo "vbp_below_vdd_v = $&below_vdd_v"

* filter in circuit
alter vhold dc = $&vdd
op
let offset_uv = (v(vbp) - v(xiref.vbpdiode))*1e6
echo "vbp_offset_uv = $&offset_uv"
ac dec 50 1e3 1e7
let gain = mag(v(vbp)/v(xiref.vbpdiode))
meas ac corner when gain=0.70710678 fall=1
let gain_db = db(gain)
meas ac attenuation find gain_db at=1e6
let corner_khz = corner/1e3
let tau_us = 1e6/(2*pi*corner)
let attenuation_1mhz_db = -attenuation
echo "filter_corner_khz = $&corner_khz"
echo "filter_tau_us = $&tau_us"
echo "filter_attenuation_1mhz_db = $&attenuation_1mhz_db"

* lock rises at lock_at
alter vhold dc = 0
tran 20p $&stop_time 0 20p
let vbp_mv = v(vbp)*1e3
meas tran before avg vbp_mv from=30n to=39n
meas tran after avg vbp_mv from=150n to=200n
meas tran itop_before avg i(vct) from=30n to=39n
meas tran itop_after avg i(vct) from=150n to=200n
let lock_vbp_step_uv = (after - before)*1e3
let lock_itop_step_pct = (itop_after/itop_before - 1)*100
echo "lock_vbp_step_uv = $&lock_vbp_step_uv"
echo "lock_itop_step_pct = $&lock_itop_step_pct"
.endc
.end
