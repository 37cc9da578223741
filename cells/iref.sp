.subckt iref vbn vbp lock vdd vss

* beta multiplier on the inner nodes vbpc and vbnc
xmp1 vbnc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit pmos, 50 ua
xmp2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit pmos, diode for vbpc
xmn1 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit nmos, diode for vbnc
xmn2 vbpc vbnc degeneration vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 4x unit, beta ratio 4
xrs degeneration vss vss sky130_fd_pr__res_high_po_0p69 l=2.95 ; about 1.9 kohm, sets 50 ua at tt

* vbp output branch: on the multiplier's own 50 ua diode the gates on vbp settled in some 60 ns
* (the loop's positive feedback slows it), so the tank drifted 0.1 mhz a period after start-up.
* an 8-unit diode on its own nmos mirror gives vbp eight times the current and keeps the tank's
* kick out of the multiplier.
xmn3 vbpdiode vbnc vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 8x unit nmos, 400 ua
xmp3 vbpdiode vbpdiode vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; 8x unit pmos diode, the unit's current density

* vbp filter
* the multiplier's flicker reaches the top source and the i1 dac through vbp, so the diode drives
* vbp through xfilter into xcp and about 4 pf of their gates. while lock is low the bypass shorts
* xfilter, so start-up and every i1 change settle on the diode as before. vbp sits 1.16 to 1.32 v
* below vdd, where a pmos switch does not conduct.
xfilter vbpdiode vbp vss sky130_fd_pr__res_high_po_0p69 l=850 ; 401 kohm at tt and 477 at ss, with the gates a corner of 44 to 68 khz
xbypass vbpdiode bypass vbp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 28 to 106 ohm on, a quarter of the diode's 430 at ss
xdummy vbp dummy vbp vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; takes back the bypass's charge as lock rises, width trimmed at tt, ss and ff
xlockp bypass lock vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input inverter, sharp edges keep the dummy's share alike at every corner
xlockn bypass lock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input inverter
xdrivep dummy bypass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the dummy turns on after the bypass is off
xdriven dummy bypass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the dummy turns on after the bypass is off

* vbn output branch: the tank's start moved vbn by about 5 mV at ss, and on the multiplier's
* own diode the step took some 40 ns to leave and pulled vbp with it. an 8-unit diode fed from
* vbpc keeps the multiplier out of it.
xmp4 vbn vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; 8x unit pmos, 400 ua
xmn4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 8x unit nmos diode, the unit's current density

* start-up
xms1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long l, weak pull-up
xms2 kick vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overrides xms1 once vbnc is up
xms3 vbpc kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls vbpc down from the zero state

* Both gate lines run to a few hundred mirror gates across the chip, so each
* carries 3.2 pF of MIM to hold it against drain kickback.
xcp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pf to vdd, so a supply droop leaves the gates' vsg alone
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pf to vss
.ends iref
