inverter delay against load
.include header.spice
.include params.spice
.csparam half={vdd/2}

vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 200p 20p 20p 1.98n 4n)

* driver with fanout 4 for a realistic input edge
xdrvn a in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp a in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfann1 f1 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfanp1 f1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfann2 f2 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfanp2 f2 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfann3 f3 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfanp3 f3 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverter under test
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload y 0 1f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set loads = ( 1 2 3 5 7 10 15 20 30 40 50 )
set fall_list = ( )
set rise_list = ( )

foreach load $loads
  alter cload = {$load}e-15
  tran 1p 4.2n
  meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  set fall_list = ( $fall_list $&tphl )
  set rise_list = ( $rise_list $&tplh )
  destroy
end

setplot new
compose cload_ff values $loads
compose tphl_ps values $fall_list
compose tplh_ps values $rise_list
let tphl_ps = 1e12 * tphl_ps
let tplh_ps = 1e12 * tplh_ps
let delay_ps = (tphl_ps + tplh_ps) / 2
wrdata inv_delay.dat cload_ff tphl_ps tplh_ps delay_ps
.endc
.end
