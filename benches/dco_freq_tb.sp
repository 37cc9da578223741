dco frequency at one code pair
.include header.spice
.include cells.spice
.include top.spice
.param coarse=256 fine=128 i1=2.5m
.include params.spice

.include benches/dco_drive.spice

* start-up kick
ikick ta tb pulse(0 1m 0.1n 20p 20p 100p 1)

.options method=trap noopiter
.control
save v(ta) v(tb)
tran 5p 16n 0 5p
let vd = v(ta)-v(tb)
meas tran t1 when vd=0 rise=1 from=8n
meas tran t2 when vd=0 rise=29 from=8n
let f_ghz = 28/(t2-t1)/1e9
print f_ghz
.endc
.end
