retime setup and hold margins on the cell 2 modulus output
.include header.spice
.param ndiv=32 dsetup=0 dhold=0
.include params.spice
.include cells.spice

.param fin={ndiv*120e6}
.param n31={ndiv==31 ? 1 : 0}
.param trel=0.5n

vbench vdd 0 {vdd}
iref vdd vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vfin nfin 0 {fin}
vp0 p0 0 {n31*vdd}

* reference chain; cell 2 runs as the last cell, so mo2 pulses every second o1 period
vinp sp 0 sin(0.8 0.4 {fin} 0 0 0)
vinn sn 0 sin(0.8 -0.4 {fin} 0 0 0)
rinp sp inp 100
rinn sn inn 100
vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
rrst rsts rst 50
xcell1 inp inn mo2 p0 rst o1 mo1 vbn vdd 0 div_cml
xcell2 o1 0 0 vdd rst o2 mo2 vdd 0 div_tspc
xretime mo2 o1 rst fb vdd 0 retime
cwo1 o1 0 15f
cwmo2 mo2 0 5f

* copies of cells 1 and 2 run early by dsetup and late by dhold; their o1 clocks two probes
* that sample the reference mo2, so only the clock moves against the data
vsinp sps 0 sin(0.8 0.4 {fin} 0 0 {360*fin*dsetup})
vsinn sns 0 sin(0.8 -0.4 {fin} 0 0 {360*fin*dsetup})
rsinp sps inps 100
rsinn sns inns 100
vsrst srsts 0 pwl(0 {vdd} {trel-dsetup} {vdd} {trel-dsetup+50p} 0)
rsrst srsts srst 50
xscell1 inps inns mo2s p0 srst o1s mo1s vbn vdd 0 div_cml
xscell2 o1s 0 0 vdd srst o2s mo2s vdd 0 div_tspc
cwo1s o1s 0 15f
cwmo2s mo2s 0 5f
xsetup mo2 o1s rst qs vdd 0 retime

vhinp sph 0 sin(0.8 0.4 {fin} 0 0 {-360*fin*dhold})
vhinn snh 0 sin(0.8 -0.4 {fin} 0 0 {-360*fin*dhold})
rhinp sph inph 100
rhinn snh innh 100
vhrst hrsts 0 pwl(0 {vdd} {trel+dhold} {vdd} {trel+dhold+50p} 0)
rhrst hrsts hrst 50
xhcell1 inph innh mo2h p0 hrst o1h mo1h vbn vdd 0 div_cml
xhcell2 o1h 0 0 vdd hrst o2h mo2h vdd 0 div_tspc
cwo1h o1h 0 15f
cwmo2h mo2h 0 5f
xhold mo2 o1h rst qh vdd 0 retime

.control
set lo_s = 0
set lo_h = 0
set hi_s = 520e-12
set hi_h = 520e-12
let k = 0
while k lt 8
  let a = ($lo_s+$hi_s)/2
  let b = ($lo_h+$hi_h)/2
  set try_s = "$&a"
  set try_h = "$&b"
  alterparam dsetup = $try_s
  alterparam dhold = $try_h
  reset
  tran 2p 6n
  let half = 1/v(nfin)[0]
  meas tran tr when v(fb)=0.9 rise=2
  meas tran tf when v(fb)=0.9 fall=2
  let mid = (tr+tf)/2
  let at1 = mid-$try_s
  let at0 = at1-2*half
  let at2 = at1+2*half
  meas tran vs0 find v(qs) at=$&at0
  meas tran vs1 find v(qs) at=$&at1
  meas tran vs2 find v(qs) at=$&at2
  let at1 = mid+$try_h
  let at0 = at1-2*half
  let at2 = at1+2*half
  meas tran vh0 find v(qh) at=$&at0
  meas tran vh1 find v(qh) at=$&at1
  meas tran vh2 find v(qh) at=$&at2
  let ok = (vs1 gt 0.9) and (vs0 lt 0.9) and (vs2 lt 0.9)
  if ok
    set lo_s = $try_s
  else
    set hi_s = $try_s
  end
  let ok = (vh1 gt 0.9) and (vh0 lt 0.9) and (vh2 lt 0.9)
  if ok
    set lo_h = $try_h
  else
    set hi_h = $try_h
  end
  let k = k + 1
end
let setup_margin_pct = 50*$lo_s/half
let hold_margin_pct = 50*$lo_h/half
echo "setup_margin_pct = $&setup_margin_pct"
echo "hold_margin_pct = $&hold_margin_pct"
.endc
.end
