.subckt divider inp inn p0 p1 p2 p3 p4 x2 x3 x4 x5 rst fb o1 vbn vdd vss
xcell1 inp inn mo2 p0 rst o1 mo1 vbn vdd vss div_cml
xcell2 o1 mo3 p1 x2 rst o2 mo2 vdd vss div_tspc
xcell3 o2 mo4 p2 x3 rst o3 mo3 vdd vss div_tspc
xcell4 o3 mo5 p3 x4 rst o4 mo4 vdd vss div_tspc
xcell5 o4 vss p4 x5 rst o5 mo5 vdd vss div_tspc
xretime mo2 o1 rst fb vdd vss retime

cwo1 o1 vss 15f $ wire estimate
cwmo2 mo2 vss 5f $ wire estimate
cwrst rst vss 20f $ wire estimate
cwfb fb vss 10f $ wire estimate
.ends divider
