* XOR2_X1 schematic, written by vumaj/schematic.py from cells/xor2/xor2.py and cells/xor2/XOR2_X1.toml
.subckt XOR2_X1 A B Y VDD VSS
XMN1 VSS B nor VSS sg13_lv_nmos w=0.540u l=0.130u ng=1 m=1
XMN2 nor A VSS VSS sg13_lv_nmos w=0.540u l=0.130u ng=1 m=1
XMP1 nor B norp VDD sg13_lv_pmos w=1.000u l=0.130u ng=1 m=1
XMP2 norp A VDD VDD sg13_lv_pmos w=1.000u l=0.130u ng=1 m=1
XMN3 VSS B stack VSS sg13_lv_nmos w=0.540u l=0.130u ng=1 m=1
XMN4 stack A Y VSS sg13_lv_nmos w=0.540u l=0.130u ng=1 m=1
XMN5 Y nor VSS VSS sg13_lv_nmos w=0.540u l=0.130u ng=1 m=1
XMP3 VDD B pull VDD sg13_lv_pmos w=1.240u l=0.130u ng=1 m=1
XMP4 pull A VDD VDD sg13_lv_pmos w=1.240u l=0.130u ng=1 m=1
XMP5 pull nor Y VDD sg13_lv_pmos w=1.240u l=0.130u ng=1 m=1
.ends
