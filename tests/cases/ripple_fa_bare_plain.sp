* Three FA_X1 without wiring capacitors chained CO to CI, the middle one's CI to CO on both edges, written apart from vumaj/ripple.py
* The test runs it from a folder with a .spiceinit for the kit's OSDI models. KIT is replaced by the kit,
* EXTRACTED by build/extracted (the driver and load inverters stay as extracted), and BARE by a folder that
* holds FA_X1's extracted netlist with every capacitor line removed.
.lib 'KIT/libs.tech/ngspice/models/cornerMOSlv.lib' mos_tt
.include 'EXTRACTED/sg13g2_inv_1.spice'
.include 'BARE/FA_X1.spice'
.option temp=25

vdd vdd 0 1.2
vdl vdl 0 1.2
vss vss 0 0
vone one 0 1.2
vzero zero 0 0

* First carry in through a kit inverter from a 96.6 ps ramp (20 to 80 %), rising at 1 ns and falling at 3 ns
vin in 0 pwl(0 1.2 1n 1.2 1.161n 0 3n 0 3.161n 1.2)
xdrv ci1 in vdd vss sg13g2_inv_1

* Every stage propagates its carry: the middle one with A high and B low, the others the other way
x1 zero one ci1 s1 co1 vdd vss FA_X1
x2 one zero co1 s2 co2 vdd vss FA_X1
x3 zero one co2 s3 co3 vdd vss FA_X1

* Four inverter inputs on every sum and on the last carry out
xs1a n1a s1 vdl vss sg13g2_inv_1
xs1b n1b s1 vdl vss sg13g2_inv_1
xs1c n1c s1 vdl vss sg13g2_inv_1
xs1d n1d s1 vdl vss sg13g2_inv_1
xs2a n2a s2 vdl vss sg13g2_inv_1
xs2b n2b s2 vdl vss sg13g2_inv_1
xs2c n2c s2 vdl vss sg13g2_inv_1
xs2d n2d s2 vdl vss sg13g2_inv_1
xs3a n3a s3 vdl vss sg13g2_inv_1
xs3b n3b s3 vdl vss sg13g2_inv_1
xs3c n3c s3 vdl vss sg13g2_inv_1
xs3d n3d s3 vdl vss sg13g2_inv_1
xc3a m3a co3 vdl vss sg13g2_inv_1
xc3b m3b co3 vdl vss sg13g2_inv_1
xc3c m3c co3 vdl vss sg13g2_inv_1
xc3d m3d co3 vdl vss sg13g2_inv_1

.control
set num_threads=1
tran 0.5p 5n
meas tran rising trig v(co1) val=0.6 rise=1 targ v(co2) val=0.6 rise=1
meas tran falling trig v(co1) val=0.6 fall=1 targ v(co2) val=0.6 fall=1
echo plain_stage $&rising $&falling
.endc
.end
