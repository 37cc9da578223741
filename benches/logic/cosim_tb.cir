adpll_ctrl in d_cosim through ivlng
* inputs: clock, reset, addr = 6 and a tdc reading of zero ones, which saturates
vclk clk_a 0 pulse(0 1.8 0 50p 50p 4.1167n 8.3333n)
vrst rst_a 0 pwl(0 0 20n 0 20.05n 1.8)
vone one_a 0 1.8
abridge [clk_a rst_a one_a] [clk rstn one] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
azero zero pulldown
.model pulldown d_pulldown

adut [
+ zero zero zero zero zero zero zero zero zero zero one one zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ rstn clk
+ ] [
+ q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37
+ q36 q35 q34 q33 q32
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ ] logic
.model logic d_cosim simulation="ivlng" sim_args=["adpll.vvp"] delay=10p

aout [q8 q22 q23 q30 q28 q42 q43 q34 q48 q51 q53 q49 q57 q59] [coarse8 group13 group14 i1_2 i1_0 ext3 div_rst p0 calfail rdata2 rdata4 rdata0 dither0 dither2] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.control
tran 50p 1.8u
meas tran release_ns when v(div_rst)=0.9 fall=1
meas tran slip_ns when v(p0)=0.9 rise=1
meas tran calfail_ns when v(calfail)=0.9 rise=1
meas tran coarse8_v find v(coarse8) at=100n
meas tran group13_v find v(group13) at=100n
meas tran group14_v find v(group14) at=100n
meas tran i1_2_v find v(i1_2) at=100n
meas tran i1_0_v find v(i1_0) at=100n
meas tran ext3_v find v(ext3) at=100n
meas tran rdata2_v find v(rdata2) at=100n
meas tran rdata4_v find v(rdata4) at=100n
meas tran rdata0_v find v(rdata0) at=100n
meas tran dither0_v find v(dither0) at=15n
meas tran dither2_v find v(dither2) at=15n
meas tran dither0_fall when v(dither0)=0.9 fall=1
let release_ns = release_ns * 1e9
let slip_ns = slip_ns * 1e9
let calfail_ns = calfail_ns * 1e9
let failures = 0
if abs(release_ns - 62.53) > 0.1
  let failures = failures + 1
end
if abs(slip_ns - release_ns - 25.0) > 0.1
  let failures = failures + 1
end
if abs(calfail_ns - release_ns - 1625.0) > 0.1
  let failures = failures + 1
end
if coarse8_v < 0.9 or group13_v < 0.9 or group14_v > 0.9 or i1_2_v < 0.9 or i1_0_v > 0.9 or ext3_v < 0.9
  let failures = failures + 1
end
if rdata2_v < 0.9 or rdata4_v < 0.9 or rdata0_v > 0.9
  let failures = failures + 1
end
if dither0_v < 0.9 or dither2_v > 0.9 or dither0_fall < 20n
  let failures = failures + 1
end
echo "cosim_release_ns = $&release_ns"
echo "cosim_calfail_ns = $&calfail_ns"
echo "cosim_failures = $&failures"
.endc
.end
