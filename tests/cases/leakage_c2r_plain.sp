* C2R_X1 static power from VDD with Q held high and held low at A = 1, B = 0, RESET_B = 1, typ_1p20V_25C,
* written apart from vumaj/scoring.py. No source holds Q: .nodeset starts the operating point with Q and
* the internal q_b at the level wanted, and the cell's own feedback keeps it there. The test runs the deck
* from a folder with a .spiceinit for the kit's OSDI models, after make has extracted C2R_X1 into
* build/extracted. KIT and EXTRACTED are replaced by the test.
.lib 'KIT/libs.tech/ngspice/models/cornerMOSlv.lib' mos_tt
.include 'EXTRACTED/C2R_X1.spice'
.option temp=25

* One cell for each held level, each on its own supply, so one op gives both
vddh vddh 0 1.2
vddl vddl 0 1.2
vss vss 0 0

* Ports in the order of the .subckt line: A B RESET_B Q VDD VSS
va a 0 1.2
vb b 0 0
vr r 0 1.2
xhigh a b r qh vddh vss C2R_X1
xlow a b r ql vddl vss C2R_X1
.nodeset v(qh)=1.2 v(xhigh.q_b)=0 v(ql)=0 v(xlow.q_b)=1.2

.control
set num_threads=1
op
* Power in pW that each supply delivers, its branch current being negative when it drives the cell
let power_high = -1.2 * vddh#branch * 1e12
let power_low = -1.2 * vddl#branch * 1e12
let level_high = v(qh)
let level_low = v(ql)
echo plain_held $&power_high $&power_low $&level_high $&level_low
.endc
.end
