tone, delayed tone and a resistive supply load for the measure tests
v1 a 0 sin(0 1 1meg)
v2 b 0 sin(0 1 1meg 100n)
vdd s 0 1.8
r1 s 0 180
.tran 20n 2.5u
.control
set wr_vecnames
run
wrdata tone.wrdata v(a) v(b) v(s) i(vdd)
.endc
.end
