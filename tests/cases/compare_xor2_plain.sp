* sg13g2_xor2_1, A rising with B low, written apart from vumaj/scoring.py
* The test runs it from a folder with a .spiceinit for the kit's OSDI models, after signoff extract of
* sg13g2_xor2_1 and sg13g2_inv_1 into build/extracted. KIT and EXTRACTED are replaced by the test.
.lib 'KIT/libs.tech/ngspice/models/cornerMOSlv.lib' mos_tt
.include 'EXTRACTED/sg13g2_inv_1.spice'
.include 'EXTRACTED/sg13g2_xor2_1.spice'
.option temp=25

vdd vdd 0 1.2
vdl vdl 0 1.2
vss vss 0 0

* Ramp of 96.6 ps from 20 to 80 %, so 161 ps from rail to rail, falling at the driver's input
vin in 0 pwl(0 1.2 1n 1.2 1.161n 0 4n 0)
xdrv a in vdd vss sg13g2_inv_1
vb b 0 0
xdut y a b vdd vss sg13g2_xor2_1

* Four inverter inputs on the output, fed from their own supply
xl1 z1 y vdl vss sg13g2_inv_1
xl2 z2 y vdl vss sg13g2_inv_1
xl3 z3 y vdl vss sg13g2_inv_1
xl4 z4 y vdl vss sg13g2_inv_1

.control
set num_threads=1
tran 0.5p 4n
meas tran delay trig v(in) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo plain_delay $&delay
.endc
.end
