iref unit currents and start-up
.include header.spice
.include cells.spice
.param ramp=1u
.include params.spice

vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vload vload 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vlock slock 0 0
rlock slock lock 100
xref vbn vbp lock vdd 0 iref

* unit devices
vpdrain pdrain 0 0.9
xpunit pdrain vbp vload vload sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vndrain ndrain 0 0.9
xnunit ndrain vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror gates of other blocks
vtap tap 0 0.9
xpload tap vbp vload vload sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=200 ad=232 as=234.32 pd=1658 ps=1674.58
vtail tail 0 0.4
xnload tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=150 ad=87 as=88.16 pd=643.5 ps=652.08

.control
tran 2n 4u
meas tran pcurrent find i(vpdrain) at=3.9u
meas tran ncurrent find i(vndrain) at=3.9u
let started = (pcurrent gt 25e-6) * (-ncurrent gt 25e-6)
let threshold = 0.9*ncurrent
meas tran settle when i(vndrain)=$&threshold cross=1
let start_us = settle*1e6
echo "started = $&started"
echo "start_us = $&start_us"

op
let iunit_p_ua = i(vpdrain)*1e6
let iunit_n_ua = -i(vndrain)*1e6
let power_mw = -i(vsup)*v(vdd)*1e3
echo "iunit_p_ua = $&iunit_p_ua"
echo "iunit_n_ua = $&iunit_n_ua"
echo "power_mw = $&power_mw"
.endc
.end
