* C2R_X1, A rising with B already high, written apart from vumaj/scoring.py
* The test runs it from a folder with a .spiceinit for the kit's OSDI models, after signoff extract of
* C2R_X1 and sg13g2_inv_1 into build/extracted. KIT and EXTRACTED are replaced by the test.
.lib 'KIT/libs.tech/ngspice/models/cornerMOSlv.lib' mos_tt
.include 'EXTRACTED/sg13g2_inv_1.spice'
.include 'EXTRACTED/C2R_X1.spice'
.option temp=25

vdd vdd 0 1.2
vdl vdl 0 1.2
vss vss 0 0

* Clear Q, raise B, release the reset, then raise A through a kit inverter from a 96.6 ps ramp (20 to 80 %)
vr rin 0 pwl(0 1.2 2n 1.2 2.03n 0)
vb bin 0 pwl(0 1.2 1n 1.2 1.03n 0)
va ain 0 pwl(0 1.2 4n 1.2 4.161n 0)
xdr r rin vdd vss sg13g2_inv_1
xdb b bin vdd vss sg13g2_inv_1
xda a ain vdd vss sg13g2_inv_1
xdut a b r q vdd vss C2R_X1

* Four inverter inputs on Q, fed from their own supply
xl1 z1 q vdl vss sg13g2_inv_1
xl2 z2 q vdl vss sg13g2_inv_1
xl3 z3 q vdl vss sg13g2_inv_1
xl4 z4 q vdl vss sg13g2_inv_1

.control
set num_threads=1
tran 0.5p 7n
meas tran before find v(q) at=3.9n
meas tran delay trig v(ain) val=0.6 fall=1 targ v(q) val=0.6 rise=1
echo plain_c2 $&before $&delay
.endc
.end
