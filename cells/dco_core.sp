.subckt dco_core ta tb ct vbp vdd vss

* top current source
xtop ct vbp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.5 nf=80 ad=92.8 as=95.12 pd=663.2 ps=679.78 $ 80x unit for itop 4.0 ma

* main cross-coupled pair
xmaina ta tb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ narrow so the tank sits near 0.95 v for the fine sinks
xmainb tb ta vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xmaina

.ends dco_core
