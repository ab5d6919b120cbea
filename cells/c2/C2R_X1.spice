* C2R_X1 schematic, written by vumaj/schematic.py from cells/c2/c2.py and cells/c2/C2R_X1.toml
.subckt C2R_X1 A B RESET_B Q VDD VSS
XMN1 shared_n B reset_n VSS sg13_lv_nmos w=0.580u l=0.130u ng=1 m=1
XMN2 shared_n A reset_n VSS sg13_lv_nmos w=0.580u l=0.130u ng=1 m=1
XMN3 q_b Q shared_n VSS sg13_lv_nmos w=0.580u l=0.130u ng=1 m=1
XMN4 q_b A series_n VSS sg13_lv_nmos w=0.580u l=0.130u ng=1 m=1
XMN5 series_n B reset_n VSS sg13_lv_nmos w=0.580u l=0.130u ng=1 m=1
XMN6 reset_n RESET_B VSS VSS sg13_lv_nmos w=0.960u l=0.130u ng=1 m=1
XMP1 q_b B shared_p VDD sg13_lv_pmos w=0.840u l=0.130u ng=1 m=1
XMP2 q_b A shared_p VDD sg13_lv_pmos w=0.840u l=0.130u ng=1 m=1
XMP3 shared_p Q VDD VDD sg13_lv_pmos w=0.840u l=0.130u ng=1 m=1
XMP4 q_b B series_p VDD sg13_lv_pmos w=0.840u l=0.130u ng=1 m=1
XMP5 series_p A VDD VDD sg13_lv_pmos w=0.840u l=0.130u ng=1 m=1
XMP6 q_b RESET_B VDD VDD sg13_lv_pmos w=0.600u l=0.130u ng=1 m=1
XMN7 Q q_b VSS VSS sg13_lv_nmos w=0.550u l=0.130u ng=1 m=1
XMP7 Q q_b VDD VDD sg13_lv_pmos w=0.740u l=0.130u ng=1 m=1
.ends
