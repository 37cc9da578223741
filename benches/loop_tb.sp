adpll closed loop on transistors
.include header.spice
.include cells.spice
.include top.spice
.param period=8.3333n periods=26 tmax=5p
.include params.spice
.include stimulus.spice

.csparam stop_time={periods*period}
.csparam max_step={tmax}

* supply through the source resistance of the package
vsupply vsource 0 {vdd}
rsupply vsource vdd 0.5

xip ref rst_n we addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1
+ wdata0 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 outp outn lock lol calfail
+ vdd 0 adpll

* sampling switch on each output
xswitchp sample outp 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.6
xswitchn sample outn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.6
cwoutp outp 0 50f $ wire estimate
cwoutn outn 0 50f $ wire estimate
rsample sample 0 1k

.model adpll_logic d_cosim simulation="ivlng" sim_args=["adpll.vvp"] delay=10p

* the tank starts from an imbalance, so the operating point is kept
.ic v(xip.ta)=1.1 v(xip.tb)=0.7
* the counter's toggle stages are bistable at the operating point, and at ff and -40 c gmin
* stepping does not settle them; they start cleared, as after clr
.ic v(xip.count0)=0 v(xip.count1)=0 v(xip.count2)=0 v(xip.count3)=0 v(xip.count4)=0 v(xip.count5)=0 v(xip.count6)=0 v(xip.count7)=0 v(xip.count8)=0 v(xip.count9)=0 v(xip.count10)=0 v(xip.count11)=0

.options method=trap noopiter klu
.control
save v(ref) v(xip.refb) v(xip.fb) v(xip.ta) v(xip.tb) v(vdd) i(vsupply) v(lock) v(calfail)
+ v(xip.cnt_en) v(xip.cnt_clr) v(xip.div_rst) v(xip.p0)
+ v(xip.count0) v(xip.count1) v(xip.count2) v(xip.count3) v(xip.count4) v(xip.count5)
+ v(xip.count6) v(xip.count7) v(xip.count8) v(xip.count9) v(xip.count10) v(xip.count11)
+ v(xip.g0) v(xip.g1) v(xip.g2) v(xip.g3) v(xip.g4) v(xip.g5) v(xip.g6) v(xip.g7) v(xip.g8)
+ v(xip.g9) v(xip.g10) v(xip.g11) v(xip.g12) v(xip.g13) v(xip.g14) v(xip.g15) v(xip.g16)
+ v(xip.g17) v(xip.g18) v(xip.dith0) v(xip.dith1) v(xip.dith2)
tran $&max_step $&stop_time 0 $&max_step
set wr_vecnames
wrdata edges.wrdata v(xip.refb) v(xip.fb) v(ref)
wrdata dither.wrdata v(xip.dith0) v(xip.dith1) v(xip.dith2)
wrdata supply.wrdata v(vdd) i(vsupply)
wrdata count.wrdata v(xip.count0) v(xip.count1) v(xip.count2) v(xip.count3) v(xip.count4)
+ v(xip.count5) v(xip.count6) v(xip.count7) v(xip.count8) v(xip.count9) v(xip.count10)
+ v(xip.count11) v(xip.cnt_en)
wrdata fine.wrdata v(xip.g0) v(xip.g1) v(xip.g2) v(xip.g3) v(xip.g4) v(xip.g5) v(xip.g6)
+ v(xip.g7) v(xip.g8) v(xip.g9) v(xip.g10) v(xip.g11) v(xip.g12) v(xip.g13) v(xip.g14)
+ v(xip.g15) v(xip.g16) v(xip.g17) v(xip.g18) v(xip.div_rst) v(xip.p0) v(lock) v(calfail)
let vd = v(xip.ta)-v(xip.tb)
wrdata tank.wrdata vd
rusage all
.endc
.end
