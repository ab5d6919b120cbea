* Three kit composites of FA_X1 without wiring capacitors chained CO to CI, the middle one's CI to CO on both edges, written apart from vumaj/ripple.py
* The test runs it from a folder with a .spiceinit for the kit's OSDI models. KIT is replaced by the kit,
* EXTRACTED by build/extracted (the driver and load inverters stay as extracted), and BARE by a folder that
* holds the extracted netlists of the kit's xor2_1, nand2_1 and o21ai_1 with every capacitor line removed.
.lib 'KIT/libs.tech/ngspice/models/cornerMOSlv.lib' mos_tt
.include 'EXTRACTED/sg13g2_inv_1.spice'
.include 'BARE/sg13g2_xor2_1.spice'
.include 'BARE/sg13g2_nand2_1.spice'
.include 'BARE/sg13g2_o21ai_1.spice'
.option temp=25

* S = xor2(xor2(A, B), CI), CO = nand2(nand2(A, B), o21ai(A, B, CI))
* Ports: xor2_1 X A B, nand2_1 Y A B, o21ai_1 Y A1 A2 B1, each followed by VDD VSS
.subckt FA_COMPOSITE a b ci s co vdd vss
xab ab a b vdd vss sg13g2_xor2_1
xsum s ab ci vdd vss sg13g2_xor2_1
xgen gen_b a b vdd vss sg13g2_nand2_1
xprop prop_b a b ci vdd vss sg13g2_o21ai_1
xco co gen_b prop_b vdd vss sg13g2_nand2_1
.ends FA_COMPOSITE

vdd vdd 0 1.2
vdl vdl 0 1.2
vss vss 0 0
vone one 0 1.2
vzero zero 0 0

* First carry in through a kit inverter from a 96.6 ps ramp (20 to 80 %), rising at 1 ns and falling at 3 ns
vin in 0 pwl(0 1.2 1n 1.2 1.161n 0 3n 0 3.161n 1.2)
xdrv ci1 in vdd vss sg13g2_inv_1

* Every stage propagates its carry: the middle one with A high and B low, the others the other way
x1 zero one ci1 s1 co1 vdd vss FA_COMPOSITE
x2 one zero co1 s2 co2 vdd vss FA_COMPOSITE
x3 zero one co2 s3 co3 vdd vss FA_COMPOSITE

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
