tspc divide-by-2 delay against load
.include header.spice
.include params.spice
.csparam half={vdd/2}

vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 200p 20p 20p 0.98n 2n)

* clock buffer
xbuf1n ckb in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1p ckb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2n ck ckb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nine-transistor tspc flip-flop, inverted output fed back to d
.subckt tspc_div2 ck q vdd vss
xp1 n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 a ck n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 a q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 b a n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 q ck n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tspc_div2

.subckt tspc_div2_lvt ck q vdd vss
xp1 n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 a ck n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 a q vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 b a n2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 q ck n3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 n3 b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tspc_div2_lvt

xdiv ck q vdd 0 tspc_div2
xdivlvt ck qlvt vdd 0 tspc_div2_lvt
cload q 0 1f
cloadlvt qlvt 0 1f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set loads = ( 1 2 3 5 7 10 15 20 30 40 50 )
set rise_list = ( )
set fall_list = ( )
set rise_lvt_list = ( )
set fall_lvt_list = ( )

* The state after the operating point is arbitrary, so edges are taken from the
* third and fourth clock cycles and each output edge is paired with the clock
* edge just before it.
foreach load $loads
  alter cload = {$load}e-15
  alter cloadlvt = {$load}e-15
  tran 1p 9n
  meas tran tck1 when v(ck)=$&half rise=3
  meas tran tck2 when v(ck)=$&half rise=4
  let period = tck2 - tck1

  meas tran tr when v(q)=$&half rise=1 td=$&tck1
  meas tran tf when v(q)=$&half fall=1 td=$&tck1
  let rise = tr - tck1 - (tr gt tf) * period
  let fall = tf - tck1 - (tf gt tr) * period
  set rise_list = ( $rise_list $&rise )
  set fall_list = ( $fall_list $&fall )

  meas tran tr when v(qlvt)=$&half rise=1 td=$&tck1
  meas tran tf when v(qlvt)=$&half fall=1 td=$&tck1
  let rise = tr - tck1 - (tr gt tf) * period
  let fall = tf - tck1 - (tf gt tr) * period
  set rise_lvt_list = ( $rise_lvt_list $&rise )
  set fall_lvt_list = ( $fall_lvt_list $&fall )

  destroy
end

* tables
setplot new
compose cload_ff values $loads
compose tplh_ps values $rise_list
compose tphl_ps values $fall_list
let tplh_ps = 1e12 * tplh_ps
let tphl_ps = 1e12 * tphl_ps
let delay_ps = (tphl_ps + tplh_ps) / 2
wrdata tspc_delay.dat cload_ff tphl_ps tplh_ps delay_ps

compose tplh_ps values $rise_lvt_list
compose tphl_ps values $fall_lvt_list
let tplh_ps = 1e12 * tplh_ps
let tphl_ps = 1e12 * tphl_ps
let delay_ps = (tphl_ps + tplh_ps) / 2
wrdata tspc_lvt_delay.dat cload_ff tphl_ps tplh_ps delay_ps
.endc
.end
