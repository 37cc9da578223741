edge noise of the reference buffer, the tdc's first stages and the retime at their trip points
.include header.spice
.include cells.spice
.param measure=0 top=300e9
.include params.spice

.csparam measure_value={measure}
.csparam top={top}

vsupply vdd 0 {vdd}
vsel sel 0 1

.subckt bridge_gate a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bridge_gate

* the tdc up to its third taps, from its own gates, with the reset released
.subckt tdc_front start stop vdd
xstart_in start start_b vdd 0 tdc_inv
xstop_in stop stop_b vdd 0 tdc_inv
xstop_dummy stop_b vdd 0 tdc_timer_dummy
xstart_gate start_b vdd s0 vdd 0 tdc_nand2
xstop_gate stop_b vdd t0 vdd 0 tdc_nand2
xlate start_b late vdd 0 tdc_reset_timer
xwidth0 late width0 vdd 0 tdc_delay_inv
xstart0 s0 s1 vdd 0 tdc_start_stage
xstart1 s1 s2 vdd 0 tdc_start_stage
xstart2 s2 s3 vdd 0 tdc_start_stage
xstop0 t0 t1 vdd 0 tdc_stop_stage
xstop1 t1 t2 vdd 0 tdc_stop_stage
xstop2 t2 t3 vdd 0 tdc_stop_stage
xflop0 s1 t1 0 vdd q0 vdd 0 tdc_flop
xflop1 s2 t2 0 vdd q1 vdd 0 tdc_flop
xflop2 s3 t3 0 vdd q2 vdd 0 tdc_flop
.ends tdc_front

* the three paths with the loads of the transient bench, the retime capturing a high mo2
.subckt edge_chain in ck vdd
xbuf in 0 0 0 refb vdd 0 ref_buf
cwrefb refb 0 20f
xrefb_bridge refb vdd 0 bridge_gate
xretime vdd ck 0 fb vdd 0 retime
cwfb fb 0 30f
xfb_bridge fb vdd 0 bridge_gate
xtdc refb fb vdd tdc_front
.ends edge_chain

xc in ck vdd edge_chain

* A stage's input follows its output while sel is high, which finds its trip point. With sel
* low it is held at the level of its own source, which is the input of the noise analysis.
.subckt hold held out level sel
bhold held 0 v = v(sel)*v(out) + (1-v(sel))*v(level)
.ends hold

* the holds of one copy, one stage or one of each of two paths
.include copy.spice

* klu breaks .noise
.options sparse
.control
.include stages.spice
op
foreach s $biased
  let trip = v(o_{$s})
  echo "trip_{$s} = $&trip"
  alter vlevel_{$s} dc = $&trip
end
if measure_value > 0.5
  alter vsel dc = 0
  foreach s $stages
    let low = const.band_{$s}
    noise v(o_{$s}) vlevel_{$s} dec 10 $&low $&top
    let total = onoise_total
    echo "edge_v_{$s} = $&total"
    setplot previous
    let tail = onoise_spectrum[length(onoise_spectrum) - 1]^2 * top
    echo "tail_v2_{$s} = $&tail"
    noise v(o_{$s}) vlevel_{$s} dec 10 1e6 $&top
    let total = onoise_total
    echo "held_v_{$s} = $&total"
  end

  * node capacitance at 100 GHz from the probe currents
  foreach s $stages
    alter vlevel_{$s} ac = 0
  end
  ac lin 1 1e11 1e11
  foreach s $stages
    let capacitance = -1/(2*pi*1e11*imag(v(o_{$s})))
    echo "cap_{$s} = $&capacitance"
  end
end
.endc
.end
