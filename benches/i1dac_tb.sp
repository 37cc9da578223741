i1dac code sweep
.include header.spice
.include cells.spice
.include params.spice

vsup vdd 0 {vdd}
iref vbp 0 dc 50u
xmref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* code bits from one swept source
vcode code 0 0
bd0 b0 0 v = {vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bd1 b1 0 v = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bd2 b2 0 v = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bd3 b3 0 v = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bd4 b4 0 v = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
bd5 b5 0 v = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
rd0 b0 d0 1k
rd1 b1 d1 1k
rd2 b2 d2 1k
rd3 b3 d3 1k
rd4 b4 d4 1k
rd5 b5 d5 1k

xdac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac

* diode of the fine cell
vi1 i1 diode 0
xmdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* full scale against a forced i1 voltage
xfull vdd vdd vdd vdd vdd vdd vbp forced vdd 0 i1dac
vforce forced 0 0.85

.control
dc vcode 0 63 1
let current = i(vi1)
let rise = current[1,63] - current[0,62]
let relative = rise / current[0,62]
let max_step_pct = vecmax(relative) * 100
let min_step_pct = vecmin(relative) * 100
let monotonic = vecmin(rise) gt 0
let i1_code0_ma = current[0] * 1e3
let i1_code16_ma = current[16] * 1e3
let i1_code31_ma = current[31] * 1e3
let i1_code32_ma = current[32] * 1e3
let i1_code48_ma = current[48] * 1e3
let i1_code63_ma = current[63] * 1e3
let i1_code0_v = v(i1)[0]
let i1_code63_v = v(i1)[63]
echo "i1_code0_ma = $&i1_code0_ma"
echo "i1_code16_ma = $&i1_code16_ma"
echo "i1_code31_ma = $&i1_code31_ma"
echo "i1_code32_ma = $&i1_code32_ma"
echo "i1_code48_ma = $&i1_code48_ma"
echo "i1_code63_ma = $&i1_code63_ma"
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "monotonic = $&monotonic"
echo "i1_code0_v = $&i1_code0_v"
echo "i1_code63_v = $&i1_code63_v"

dc vforce 0.7 1.0 0.3
let held = i(vforce)
let i1_droop_pct = (held[0] - held[1]) / held[0] * 100
echo "i1_droop_pct = $&i1_droop_pct"
.endc
.end
