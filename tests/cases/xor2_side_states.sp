* XOR2_X1 A-to-Y delay in each state of B, typ_1p20V_25C
* Run after make and signoff extract, from build/probe with the kit's .spiceinit copied there:
*   cd build/probe && PDK=ihp-sg13g2 ngspice -b ../../tests/cases/xor2_side_states.sp
.lib cornerMOSlv.lib mos_tt
.include ../extracted/XOR2_X1.spice
.include sg13g2_stdcell.spice
.option temp=25
.param vdd=1.2 tr={96.6p/0.6}
.control
set num_threads=1
.endc

vdd vdd 0 {vdd}
vss vss 0 0

* Side input B low (bl) and high (bh), A rises at 1 ns and falls at 3 ns
va a 0 pwl(0 0 1n 0 {1n+tr} {vdd} 3n {vdd} {3n+tr} 0)
vbl bl 0 0
vbh bh 0 {vdd}
xl a bl yl vdd vss XOR2_X1
xh a bh yh vdd vss XOR2_X1

* Four sg13g2_inv_1 inputs on each output
xl1 zl1 yl vdd vss sg13g2_inv_1
xl2 zl2 yl vdd vss sg13g2_inv_1
xl3 zl3 yl vdd vss sg13g2_inv_1
xl4 zl4 yl vdd vss sg13g2_inv_1
xh1 zh1 yh vdd vss sg13g2_inv_1
xh2 zh2 yh vdd vss sg13g2_inv_1
xh3 zh3 yh vdd vss sg13g2_inv_1
xh4 zh4 yh vdd vss sg13g2_inv_1

.tran 1p 5n
.meas tran rise_b_low trig v(a) val=0.6 rise=1 targ v(yl) val=0.6 rise=1
.meas tran rise_b_high trig v(a) val=0.6 fall=1 targ v(yh) val=0.6 rise=1
.meas tran fall_b_low trig v(a) val=0.6 fall=1 targ v(yl) val=0.6 fall=1
.meas tran fall_b_high trig v(a) val=0.6 rise=1 targ v(yh) val=0.6 fall=1
.end
