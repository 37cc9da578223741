ref_buf testbench
.include header.spice
.include cells.spice
.param period=8.3333n edge=200p dither=0
.include params.spice
.csparam supply_voltage={vdd}
vsupply vdd 0 {vdd}

* reference from a 50 ohm source into the pad
vref source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rsource source in 50
cpad in 0 0.5p

* dither code through 100 ohm
vd0 sd0 0 {vdd*(floor(dither/1)-2*floor(dither/2))}
vd1 sd1 0 {vdd*(floor(dither/2)-2*floor(dither/4))}
vd2 sd2 0 {vdd*(floor(dither/4)-2*floor(dither/8))}
rd0 sd0 d0 100
rd1 sd1 d1 100
rd2 sd2 d2 100

xbuf in d0 d1 d2 out vdd 0 ref_buf

* tdc start inverter and one bridge gate
xnload1 l1 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload1 l1 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnload2 l2 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload2 l2 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwout out 0 5f

.control
tran 1p 20n 0 2p
let half = supply_voltage/2
meas tran tin_rise when v(in)=half rise=2
meas tran tin_fall when v(in)=half fall=2
meas tran tout_rise when v(out)=half rise=2
meas tran tout_fall when v(out)=half fall=2
meas tran rise_10 when v(out)=0.1*supply_voltage rise=2
meas tran rise_90 when v(out)=0.9*supply_voltage rise=2
meas tran fall_90 when v(out)=0.9*supply_voltage fall=2
meas tran fall_10 when v(out)=0.1*supply_voltage fall=2
meas tran supply avg i(vsupply) from=9.3333n to=17.6666n
let delay_rise = (tout_rise - tin_rise)*1e12
let delay_fall = (tout_fall - tin_fall)*1e12
let delay = (delay_rise + delay_fall)/2
let rise = (rise_90 - rise_10)*1e12
let fall = (fall_10 - fall_90)*1e12
let supply_power = -supply*supply_voltage*1e3
echo "delay_ps = $&delay"
echo "delay_rise_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
let out_rise = tout_rise*1e9
let out_fall = tout_fall*1e9
echo "out_rise_ns = $&out_rise"
echo "out_fall_ns = $&out_fall"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "power_mw = $&supply_power"
.endc
.end
