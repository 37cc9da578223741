dco_fine steps at every code from small signal, scaled by forced-swing transients
.include header.spice
.include cells.spice
.param freq=3.84e9 amplitude=0.8 common=1.0 settle_cycles=5 cycles=3 points=40
.param i1low=1 i1high=62
.include params.spice

.csparam supply={vdd}
.csparam tank_freq={freq}
.csparam tank_amplitude={amplitude}
.csparam first_point={settle_cycles*points}
.csparam last_point={(settle_cycles+cycles)*points-1}
.csparam stop_time={(settle_cycles+cycles)/freq}
.csparam run_step={1/(points*freq)}
.csparam i1_low={i1low}
.csparam i1_high={i1high}

vsupply vdd 0 {vdd}

* i1 code bits
vd0 sd0 0 dc 0
vd1 sd1 0 dc 0
vd2 sd2 0 dc 0
vd3 sd3 0 dc 0
vd4 sd4 0 dc 0
vd5 sd5 0 dc 0
rd0 sd0 d0 100
rd1 sd1 d1 100
rd2 sd2 d2 100
rd3 sd3 d3 100
rd4 sd4 d4 100
rd5 sd5 d5 100

* binary group inputs
vb0 sb0 0 dc 0
vb1 sb1 0 dc 0
vb2 sb2 0 dc 0
vb3 sb3 0 dc 0
rb0 sb0 g0 100
rb1 sb1 g1 100
rb2 sb2 g2 100
rb3 sb3 g3 100

* thermometer group inputs
vt1 st1 0 dc 0
vt2 st2 0 dc 0
vt3 st3 0 dc 0
vt4 st4 0 dc 0
vt5 st5 0 dc 0
vt6 st6 0 dc 0
vt7 st7 0 dc 0
vt8 st8 0 dc 0
vt9 st9 0 dc 0
vt10 st10 0 dc 0
vt11 st11 0 dc 0
vt12 st12 0 dc 0
vt13 st13 0 dc 0
vt14 st14 0 dc 0
vt15 st15 0 dc 0
rt1 st1 g4 100
rt2 st2 g5 100
rt3 st3 g6 100
rt4 st4 g7 100
rt5 st5 g8 100
rt6 st6 g9 100
rt7 st7 g10 100
rt8 st8 g11 100
rt9 st9 g12 100
rt10 st10 g13 100
rt11 st11 g14 100
rt12 st12 g15 100
rt13 st13 g16 100
rt14 st14 g17 100
rt15 st15 g18 100

* lock low, the vbp filter bypassed as through calibration
vlock slock 0 0
rlock slock lock 100
xiref vbn vbp lock vdd 0 iref
xi1dac d0 d1 d2 d3 d4 d5 vbp i1 vdd 0 i1dac

* tank nodes at their common level for the operating point, then forced with the swing
vta ta 0 dc {common} sin({common} {amplitude/2} {freq})
vtb tb 0 dc {common} sin({common} {-amplitude/2} {freq})
xfine ta tb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vdd 0 dco_fine

* unit ac current between the sources, open in the transient
iprobe xfine.sa xfine.sb dc 0 ac 1

.options method=trap
.control
save v(ta) i(vta) i(vtb) v(xfine.sa) v(xfine.sb)
let omega = 2*pi*tank_freq

foreach i1 $&i1_low $&i1_high
  let i1code = $i1
  foreach bit 0 1 2 3 4 5
    let level = supply*(floor(i1code/2^$bit) - 2*floor(i1code/2^($bit+1)))
    alter vd$bit dc = $&level
  end

  * cs between the sources at code 0 and with each group input alone
  foreach input b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
    alter v$input dc = 0
  end
  let state = 0
  foreach input none b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
    let state = state + 1
    if state gt 1
      alter v$input dc = $&supply
    end
    ac lin 1 $&tank_freq $&tank_freq
    let cs_ff = imag(1/(v(xfine.sb)-v(xfine.sa)))/omega*1e15
    echo "group $i1 $input"
    print cs_ff
    destroy all
    if state gt 1
      alter v$input dc = 0
    end
  end

  * whole codes: the carries in small signal, then the fit codes, each transient from its own operating point
  let entry = 0
  foreach code 15 16 127 128 255 0 128 255
    let entry = entry + 1
    let low = $code - 16*floor($code/16)
    let high = floor($code/16)
    foreach bit 0 1 2 3
      let level = supply*(floor(low/2^$bit) - 2*floor(low/2^($bit+1)))
      alter vb$bit dc = $&level
    end
    foreach group 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let level = supply*(high ge $group)
      alter vt$group dc = $&level
    end
    if entry le 5
      ac lin 1 $&tank_freq $&tank_freq
      let cs_ff = imag(1/(v(xfine.sb)-v(xfine.sa)))/omega*1e15
      echo "code $i1 $code"
      print cs_ff
    else
      tran $&run_step $&stop_time 0 $&run_step
      linearize v(ta) i(vta) i(vtb)

      * meas rounds its limits to six digits, which moves a reading of a few cycles by up to
      * hundreds of af, so whole cycles of the linearized grid are averaged instead
      let quadrature = (i(vtb)-i(vta))/2*cos(omega*time)
      let tank_ff = 2*mean(quadrature[first_point,last_point])/(tank_amplitude*omega)*1e15
      echo "swing $i1 $code"
      print tank_ff
    end
    destroy all
  end
end
.endc
.end
