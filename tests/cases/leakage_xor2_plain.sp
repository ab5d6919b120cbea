* XOR2_X1 static power from VDD at A = B = 0 and at A = B = 1, typ_1p20V_25C, written apart from vumaj/scoring.py
* The test runs it from a folder with a .spiceinit for the kit's OSDI models, after make has extracted
* XOR2_X1 into build/extracted. KIT and EXTRACTED are replaced by the test.
.lib 'KIT/libs.tech/ngspice/models/cornerMOSlv.lib' mos_tt
.include 'EXTRACTED/XOR2_X1.spice'
.option temp=25

* One cell for each state, each on its own supply, so one op gives both
vdd00 vdd00 0 1.2
vdd11 vdd11 0 1.2
vss vss 0 0

* Ports in the order of the .subckt line: A B Y VDD VSS
va0 a0 0 0
vb0 b0 0 0
va1 a1 0 1.2
vb1 b1 0 1.2
x00 a0 b0 y00 vdd00 vss XOR2_X1
x11 a1 b1 y11 vdd11 vss XOR2_X1

.control
set num_threads=1
op
* Power in pW that each supply delivers, its branch current being negative when it drives the cell
let power00 = -1.2 * vdd00#branch * 1e12
let power11 = -1.2 * vdd11#branch * 1e12
let level00 = v(y00)
let level11 = v(y11)
echo plain_leakage $&power00 $&power11 $&level00 $&level11
.endc
.end
