gm/id, ft and intrinsic gain of the 1.8 v core devices
.include header.spice
.include params.spice
.param wdev=5
.csparam vmax={vdd}
.csparam wdev={wdev}

* nmos at vds 0.9 v
vgs g 0 0
vdn dn 0 0.9
xnfet_01v8_l0p15 dn g 0 0 sky130_fd_pr__nfet_01v8 w={wdev} l=0.15 nf=1 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
xnfet_01v8_l0p5 dn g 0 0 sky130_fd_pr__nfet_01v8 w={wdev} l=0.5 nf=1 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
xnfet_01v8_lvt_l0p15 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w={wdev} l=0.15 nf=1 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
xnfet_01v8_lvt_l0p5 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w={wdev} l=0.5 nf=1 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}

* pmos at vsd 0.9 v
* The gate is grounded and the source and well ride on the swept node, so one sweep
* serves both polarities with vsg equal to v(g).
vdp g dp 0.9
xpfet_01v8_l0p15 dp 0 g g sky130_fd_pr__pfet_01v8 w={wdev} l=0.15 nf=1 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
xpfet_01v8_l0p5 dp 0 g g sky130_fd_pr__pfet_01v8 w={wdev} l=0.5 nf=1 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set devices = ( nfet_01v8 nfet_01v8_lvt pfet_01v8 )
set lengths = ( l0p15 l0p5 )

foreach model $devices
  foreach len $lengths
    set inner = m.x{$model}_{$len}.msky130_fd_pr__{$model}
    save @{$inner}[id] @{$inner}[gm] @{$inner}[gds] @{$inner}[vth]
    save @{$inner}[cgg] @{$inner}[cgso] @{$inner}[cgdo] @{$inner}[cgbo]
  end
end

save v(g)
dc vgs 0 $&vmax 0.005

* per-device columns
* The cgg operating-point value leaves out the overlap capacitance, so the three overlap
* terms are added back for ft.
foreach model $devices
  foreach len $lengths
    set inner = m.x{$model}_{$len}.msky130_fd_pr__{$model}
    set table = {$model}_{$len}
    let vgs_v = v(g)
    let id = abs(@{$inner}[id])
    let gm = abs(@{$inner}[gm])
    let cgate = abs(@{$inner}[cgg]) + @{$inner}[cgso] + @{$inner}[cgdo] + @{$inner}[cgbo]
    let id_w_ua_um = 1e6 * id / wdev
    let gm_id_per_v = gm / id
    let ft_ghz = 1e-9 * gm / (2 * pi * cgate)
    let gm_gds = gm / abs(@{$inner}[gds])
    wrdata {$table}.dat vgs_v id_w_ua_um gm_id_per_v ft_ghz gm_gds

    * headline figures
    * A failed meas keeps the value of the previous device, so every result is first set
    * to -1.
    let gm_id_ov0p2 = -1
    let id_w_gm_id10 = -1
    let id_w_gm_id15 = -1
    let ft_gm_id10 = -1
    let gain_gm_id10 = -1
    let vth_mid = -1
    let vth = abs(@{$inner}[vth])
    let vov = vgs_v - vth
    meas dc gm_id_ov0p2 find gm_id_per_v when vov=0.2
    meas dc id_w_gm_id10 find id_w_ua_um when gm_id_per_v=10 cross=last
    meas dc id_w_gm_id15 find id_w_ua_um when gm_id_per_v=15 cross=last
    meas dc ft_gm_id10 find ft_ghz when gm_id_per_v=10 cross=last
    meas dc gain_gm_id10 find gm_gds when gm_id_per_v=10 cross=last
    meas dc vth_mid find vth when vgs_v=0.9
    echo {$table}_vth_v = $&vth_mid
    echo {$table}_gm_id_ov0p2_per_v = $&gm_id_ov0p2
    echo {$table}_id_w_gm_id10_ua_um = $&id_w_gm_id10
    echo {$table}_id_w_gm_id15_ua_um = $&id_w_gm_id15
    echo {$table}_ft_gm_id10_ghz = $&ft_gm_id10
    echo {$table}_gm_gds_gm_id10 = $&gain_gm_id10
  end
end
.endc
.end
