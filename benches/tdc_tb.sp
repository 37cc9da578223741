tdc testbench
.include header.spice
.include cells.spice
.param period=8.3333n edge=200p
.param delay_ps=160 step_ps=0 points=2 tmax=20p dither=0 missing=0
.include params.spice

.csparam supply_voltage={vdd}
.csparam period_value={period}
.csparam step_value={step_ps}
.csparam points_value={points}
.csparam missing_value={missing}
.csparam stop_time={points*period+0.1n}
.csparam max_step={tmax}

vsupply vdd 0 {vdd}
vtdc vdd_tdc 0 {vdd}

* reference through 50 ohm, high at the start so that the first edge follows a reset
vref source 0 pulse({vdd} 0 {period/2-3.9n} {edge} {edge} {period/2-edge} {period})
rsource source in 50
cpad in 0 0.5p
vd0 sd0 0 {vdd*(floor(dither/1)-2*floor(dither/2))}
vd1 sd1 0 {vdd*(floor(dither/2)-2*floor(dither/4))}
vd2 sd2 0 {vdd*(floor(dither/4)-2*floor(dither/8))}
rd0 sd0 d0 100
rd1 sd1 d1 100
rd2 sd2 d2 100
xbuf in d0 d1 d2 start vdd 0 ref_buf
cwstart start 0 5f

* stop from a cmos nor, 50 ps later to make up for the ref_buf delay
* a period longer by step_ps sweeps the delay by step_ps each period
.param stop_first={period-3.9n+edge/2+25p+delay_ps*1p}
vstop stop_source 0 pulse({vdd} 0 {stop_first} 50p 50p {period/2} {period+step_ps*1p})

* kill holds stop low over the whole pulse of period number missing, so its edge never comes
vkill kill 0 pulse(0 {missing > 0 ? vdd : 0} {max(stop_first+(missing-1)*(period+step_ps*1p)-1n, 0)} 50p 50p {period/2+2n} {100*period})
xnstop stop stop_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkill stop kill 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkill stop_series kill vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstop stop stop_source stop_series vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwstop stop 0 5f

.subckt bridge_gate a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bridge_gate

xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 vdd_tdc 0 tdc

* bridge gates on every output
xload0 q0 vdd 0 bridge_gate
xload1 q1 vdd 0 bridge_gate
xload2 q2 vdd 0 bridge_gate
xload3 q3 vdd 0 bridge_gate
xload4 q4 vdd 0 bridge_gate
xload5 q5 vdd 0 bridge_gate
xload6 q6 vdd 0 bridge_gate
xload7 q7 vdd 0 bridge_gate
xload8 q8 vdd 0 bridge_gate
xload9 q9 vdd 0 bridge_gate
xload10 q10 vdd 0 bridge_gate
xload11 q11 vdd 0 bridge_gate
xload12 q12 vdd 0 bridge_gate
xload13 q13 vdd 0 bridge_gate
xload14 q14 vdd 0 bridge_gate
xload15 q15 vdd 0 bridge_gate
xload16 q16 vdd 0 bridge_gate
xload17 q17 vdd 0 bridge_gate
xload18 q18 vdd 0 bridge_gate
xload19 q19 vdd 0 bridge_gate
xload20 q20 vdd 0 bridge_gate
xload21 q21 vdd 0 bridge_gate
xload22 q22 vdd 0 bridge_gate
xload23 q23 vdd 0 bridge_gate
xload24 q24 vdd 0 bridge_gate
xload25 q25 vdd 0 bridge_gate
xload26 q26 vdd 0 bridge_gate
xload27 q27 vdd 0 bridge_gate
xload28 q28 vdd 0 bridge_gate
xload29 q29 vdd 0 bridge_gate
xload30 q30 vdd 0 bridge_gate
xload31 q31 vdd 0 bridge_gate
xload32 q32 vdd 0 bridge_gate
xload33 q33 vdd 0 bridge_gate
xload34 q34 vdd 0 bridge_gate
xload35 q35 vdd 0 bridge_gate
xload36 q36 vdd 0 bridge_gate
xload37 q37 vdd 0 bridge_gate

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(start) v(stop) v(xtdc.set) v(xtdc.setb) i(vtdc)
tran $&period_value $&stop_time 0 $&max_step
let half = supply_voltage/2

* edges at the pins, the first full period
meas tran start_rise when v(start)=half rise=1
meas tran start_fall when v(start)=half fall=2
meas tran start_next when v(start)=half rise=2
meas tran stop_rise when v(stop)=half rise=1
meas tran supply avg i(vtdc) from=period_value to=stop_time
let pin_delay = (stop_rise - start_rise)*1e12
let tdc_power = -supply*supply_voltage*1e3
echo "pin_delay_ps = $&pin_delay"
echo "power_mw = $&tdc_power"

* the word from its settling to the reset, and the set released before the next rising edge
if start_next > start_fall
  meas tran set_rise when v(xtdc.set)=half rise=1 from=$&start_fall
  meas tran set_fall when v(xtdc.set)=half fall=1 from=$&start_fall
  meas tran setb_rise when v(xtdc.setb)=half rise=1 from=$&start_fall
  let released = max(set_fall, setb_rise)
  let set_width_ns = (set_fall - set_rise)*1e9
  let rearm_margin_ns = (start_next - released)*1e9
  let stop_in_reset = (stop_rise gt set_rise) * (stop_rise lt released)
  echo "set_width_ns = $&set_width_ns"
  echo "rearm_margin_ns = $&rearm_margin_ns"
  echo "stop_in_reset = $&stop_in_reset"
  let ones = 0*v(q0)
  let i = 0
  while i < 38
    let ones = ones + (v(q$&i) gt half)
    let i = i + 1
  end
  meas tran held find ones at=$&start_fall
  echo "word_ones = $&held"
  if held < 37.5
    let change = abs(ones - held)
    meas tran word_settle when change=0.5 fall=last from=$&start_rise to=$&start_fall
    meas tran word_change when change=0.5 rise=1 from=$&start_fall
    let word_settle_ns = (word_settle - start_rise)*1e9
    let reset_start_ns = (word_change - start_fall)*1e9
    echo "word_settle_ns = $&word_settle_ns"
    echo "reset_start_ns = $&reset_start_ns"
  end
end

* thermometer count once a period
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37)
set samples = $curplot
let count = 0*v(q0)
let i = 0
while i < 38
  let count = count + (v(q$&i) gt supply_voltage/2)
  let i = i + 1
end
let last = points_value
let count_last = count[last]
echo "count = $&count_last"

* the period without a stop edge, and the periods either side of it
if missing_value > 0
  let before = count[missing_value - 1]
  let without = count[missing_value]
  let after = count[missing_value + 1]
  echo "before_missing_ones = $&before"
  echo "missing_stop_ones = $&without"
  echo "after_missing_ones = $&after"
end

* settling of the last flop, which the stop edge reaches last
let single = (step_value eq 0) * (count_last lt 37.5) * (tran1.pin_delay lt 1000)
if single > 0
  setplot tran1
  meas tran last_fall when v(q37)=half fall=1 td=$&start_rise
  let settle = (last_fall - start_rise)*1e9
  echo "settle_ns = $&settle"
  setplot $samples
end

if step_value > 0
  let n = points_value
  let delay = tran1.pin_delay + step_value*vector(n)
  let code = count[1,n]
  let inside = (code gt 0.5) * (code lt 37.5)
  let m = mean(inside)*n
  let sx = mean(inside*delay)*n
  let sy = mean(inside*code)*n
  let sxx = mean(inside*delay*delay)*n
  let sxy = mean(inside*delay*code)*n
  let slope = (m*sxy - sx*sy)/(m*sxx - sx*sx)
  let intercept = (sy - slope*sx)/m
  let step = 1/slope
  let offset = (16 - intercept)/slope
  let rise = code[1,n-1] - code[0,n-2]
  let monotonic = vecmin(rise) ge 0
  let dnl_max = 0
  let c = vecmin(code) + 1
  while c < vecmax(code)
    let width = mean(code eq c)*n*step_value
    let dnl = abs(width/step - 1)
    if dnl > dnl_max
      let dnl_max = dnl
    end
    let c = c + 1
  end
  echo "step_ps = $&step"
  let span = 37*step
  echo "span_ps = $&span"
  echo "offset_ps = $&offset"
  echo "monotonic = $&monotonic"
  echo "dnl_max_lsb = $&dnl_max"
  let k = 0
  while k < n
    let delay_k = delay[k]
    let code_k = code[k]
    echo "transfer $&delay_k $&code_k"
    let k = k + 1
  end
end
.endc
.end
