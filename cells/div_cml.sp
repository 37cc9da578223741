.subckt div_cml inp inn mi p0 rst o mo vbn vdd vss
* cmos inputs
xmi_n mib mi vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ min inverter
xmi_p mib mi vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
xmb_n mit mib vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives one switch pair
xmb_p mit mib vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
xp0_n p0b p0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ min inverter
xp0_p p0b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
xrs_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ min inverter
xrs_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
xri_n rsti rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives six reset gates
xri_p rsti rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n

* sw = mi and p0
xsw_na sw mib vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ min nor
xsw_nb sw p0b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ min nor
xsw_pa swm mib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, 3x n
xsw_pb sw p0b swm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, 3x n
xswb_n swb sw vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives one switch
xswb_p swb sw vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n

* q1 = sw ? q3 : not q1, reset 0
xm1 q3p q3n q1n q1p sw swb inn inp m1p m1n m1p rsti vbn vdd vss div_cml_latch_mux
xs1 m1p m1n inp inn q1p q1n q1p rsti vbn vdd vss div_cml_latch

* q2 = q1, reset 1
xm2 q1p q1n inn inp m2p m2n m2n rsti vbn vdd vss div_cml_latch
xs2 m2p m2n inp inn q2p q2n q2n rsti vbn vdd vss div_cml_latch

* q3 = q2 and mi, reset 0
xm3 q2p q2n mit mib inn inp m3p m3n m3p rsti vbn vdd vss div_cml_latch_and
xs3 m3p m3n inp inn q3p q3n q3p rsti vbn vdd vss div_cml_latch

* cmos outputs
xco q1p q1n o vbn vdd vss div_cml_conv
xcm q3p q3n mo vbn vdd vss div_cml_conv
.ends div_cml

.subckt div_cml_latch dp dn ckp ckn qp qn rq rst vbn vdd vss
xrp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 0.45 v swing at 200 ua
xrn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 0.45 v swing at 200 ua
xtp qn dp ts vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ full switching at 0.4 v
xtn qp dn ts vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ full switching at 0.4 v
xhp qn qp hs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loop gain above 1, light load
xhn qp qn hs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loop gain above 1, light load
xct ts ckp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ lvt, steers 200 ua at 0.5 v peak
xch hs ckn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ lvt, steers 200 ua at 0.5 v peak
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4x unit for 200 ua
xrst rq rst tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the clock pair
.ends div_cml_latch

.subckt div_cml_latch_mux ap an bp bn sel selb ckp ckn qp qn rq rst vbn vdd vss
xrp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 0.45 v swing at 200 ua
xrn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 0.45 v swing at 200 ua
xap qn ap sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ full switching at 0.4 v
xan qp an sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ full switching at 0.4 v
xbp qn bp sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ full switching at 0.4 v
xbn qp bn sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ full switching at 0.4 v
xsa sa sel ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low drop switch
xsb sb selb ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low drop switch
xhp qn qp hs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loop gain above 1, light load
xhn qp qn hs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loop gain above 1, light load
xct ts ckp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ lvt, steers 200 ua at 0.5 v peak
xch hs ckn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ lvt, steers 200 ua at 0.5 v peak
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4x unit for 200 ua
xrst rq rst tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the clock pair
.ends div_cml_latch_mux

.subckt div_cml_latch_and ap an sel selb ckp ckn qp qn rq rst vbn vdd vss
xrp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 0.45 v swing at 200 ua
xrn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 0.45 v swing at 200 ua
xap qn ap sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ full switching at 0.4 v
xan qp an sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ full switching at 0.4 v
xsa sa sel ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low drop switch
xsz qp selb ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low drop switch
xhp qn qp hs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loop gain above 1, light load
xhn qp qn hs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loop gain above 1, light load
xct ts ckp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ lvt, steers 200 ua at 0.5 v peak
xch hs ckn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ lvt, steers 200 ua at 0.5 v peak
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4x unit for 200 ua
xrst rq rst tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the clock pair
.ends div_cml_latch_and

.subckt div_cml_conv ip in out vbn vdd vss
* level shift
xfp fp ip vdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ wide follower, small vgs keeps the pair tail out of triode
xfn fn in vdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ wide follower, small vgs keeps the pair tail out of triode
xsp fp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 25 ua
xsn fn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 25 ua

* differential to single ended
xap dg fp cs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ switches fully at 0.4 v
xan amp fn cs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ switches fully at 0.4 v
xlp dg dg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, fast diode node
xln amp dg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, fast diode node
xtail cs vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2x unit for 100 ua

* restore
xi1n buf amp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ light load on the amplifier
xi1p buf amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
xi2n out buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ drives about 30 ff
xi2p out buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n
.ends div_cml_conv

