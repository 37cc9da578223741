tdc dither testbench
.include header.spice
.include cells.spice
.param period=8.3333n edge=200p
.param delay_ps=160 tmax=5p
.include params.spice

.csparam supply_voltage={vdd}
.csparam stop_time={period}
.csparam max_step={tmax}

vsupply vdd 0 {vdd}
vtdc vdd_tdc 0 {vdd}

* reference through 50 ohm, high at the start so that the first edge follows a reset
vref source 0 pulse({vdd} 0 {period/2-3.9n} {edge} {edge} {period/2-edge} {period})
rsource source in 50
cpad in 0 0.5p

* dither code through 100 ohm, set from the control section
vd0 sd0 0 0
vd1 sd1 0 0
vd2 sd2 0 0
rd0 sd0 d0 100
rd1 sd1 d1 100
rd2 sd2 d2 100

xbuf in d0 d1 d2 start vdd 0 ref_buf
cwstart start 0 5f

vstop stop_source 0 pulse({vdd} 0 {period-3.9n+edge/2+25p+delay_ps*1p} 50p 50p {period/2} {period})
xnstop stop stop_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpstop stop stop_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwstop stop 0 5f

.subckt bridge_gate a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bridge_gate

xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 vdd_tdc 0 tdc
xloadstart start vdd 0 bridge_gate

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
let half = supply_voltage/2
let start_tap = vector(304)
let stop_tap = vector(38)
let start_pin = vector(8)

* tap arrival times at each dither code
foreach code 0 1 2 3 4 5 6 7
  let level0 = supply_voltage*($code % 2)
  let level1 = supply_voltage*(floor($code/2) % 2)
  let level2 = supply_voltage*(floor($code/4) % 2)
  alter vd0 dc = level0
  alter vd1 dc = level1
  alter vd2 dc = level2
  tran $&max_step $&stop_time 0 $&max_step
  meas tran pin_rise when v(in)=half rise=1
  meas tran out_rise when v(start)=half rise=1
  let start_pin[$code] = out_rise - pin_rise
  let k = 0
  while k < 38
    let tap = k + 1
    meas tran arrival when v(xtdc.s$&tap)=half rise=1 from=$&pin_rise
    let start_tap[38*$code + k] = arrival
    if $code = 0
      meas tran arrival when v(xtdc.t$&tap)=half rise=1 from=$&pin_rise
      let stop_tap[k] = arrival
    end
    let k = k + 1
  end
  destroy all
end

* thresholds in stop delay, up to one constant that the flop adds to all of them
let threshold = vector(304)
let d = 0
while d < 8
  let k = 0
  while k < 38
    let threshold[38*d + k] = start_tap[38*d + k] - stop_tap[k]
    let k = k + 1
  end
  let d = d + 1
end
let step = (threshold[37] - threshold[0])/37

* widest gap above any threshold between codes 1 and 36
let low = threshold[1]
let high = threshold[36]
let gap_max = 0
let i = 0
while i < 304
  let x = threshold[i]
  if (x ge low) & (x lt high)
    let above = threshold - x
    let next = vecmin(above + 1 * (above le 1e-15))
    if next > gap_max
      let gap_max = next
    end
  end
  let i = i + 1
end

let shift = vector(8)
let d = 0
while d < 8
  let shift[d] = mean(start_tap[38*d, 38*d + 37] - start_tap[0, 37])/step
  let d = d + 1
end
let step_ps = step*1e12
let dither_gap_steps = gap_max/step
let dither_span_steps = shift[7]*8/7
let dither_lsb_min_steps = vecmin(shift[1,7] - shift[0,6])
let dither_lsb_max_steps = vecmax(shift[1,7] - shift[0,6])
let buffer_delay_ps = start_pin[0]*1e12
echo "step_ps = $&step_ps"
echo "dither_gap_steps = $&dither_gap_steps"
echo "dither_span_steps = $&dither_span_steps"
echo "dither_lsb_min_steps = $&dither_lsb_min_steps"
echo "dither_lsb_max_steps = $&dither_lsb_max_steps"
echo "buffer_delay_ps = $&buffer_delay_ps"
let d = 1
while d < 8
  let shift_d = shift[d]
  echo "dither_shift $&d $&shift_d"
  let d = d + 1
end
.endc
.end
