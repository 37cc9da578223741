buf_cml into the sampling switch
.include header.spice
.include cells.spice
.param iunit=50u
.include params.spice

vsup vdd 0 {vdd}
vbias bias 0 {vdd}
ibn bias vbn dc {iunit}
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tank drive, 0.8 V peak differential
vtankp tankp 0 dc 0.8 ac 0.5 sin(0.8 0.4 3.84g)
vtankn tankn 0 dc 0.8 ac 0.5 180 sin(0.8 -0.4 3.84g)
rtankp tankp pinp 100
rtankn tankn pinn 100
vmp pinp inp 0
vmn pinn inn 0

xbuf inp inn outp outn vbn vdd 0 buf_cml

* sampling switch gates
xswitchp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xswitchn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
cwp outp 0 50f
cwn outn 0 50f

.control
ac lin 1 3.84g 3.84g
let cin_small_ff = imag(i(vmp)/v(inp)) / (2*pi*3.84e9) * 1e15
echo "cin_small_ff = $&cin_small_ff"

* six cycles after six of settling
tran 5p 3.125n 0 5p
meas tran high max v(outp) from=1.5625n to=3.125n
meas tran low min v(outp) from=1.5625n to=3.125n
meas tran isup avg i(vsup) from=1.5625n to=3.125n
let swing_se_v = high - low
let power_mw = -isup * v(vdd)[0] * 1e3

let din = v(inp) - v(inn)
let dout = v(outp) - v(outn)
meas tran inrise when din=0 rise=8
meas tran outrise when dout=0 rise=1 td=$&inrise
let delay_ps = (outrise - inrise) * 1e12

* fundamental of pin voltage and current
let omega = 2*pi*3.84e9
let vcos = v(inp)*cos(omega*time)
let vsin = v(inp)*sin(omega*time)
let icos = i(vmp)*cos(omega*time)
let isin = i(vmp)*sin(omega*time)
meas tran vre integ vcos from=1.5625n to=3.125n
meas tran vim integ vsin from=1.5625n to=3.125n
meas tran ire integ icos from=1.5625n to=3.125n
meas tran iim integ isin from=1.5625n to=3.125n
let cin_ff = (vim*ire - vre*iim) / (vre^2 + vim^2) / omega * 1e15

echo "swing_se_v = $&swing_se_v"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
echo "delay_ps = $&delay_ps"
.endc
.end
