* MAJ3_X1 schematic, written by vumaj/schematic.py from cells/maj3/maj3.py and cells/maj3/MAJ3_X1.toml
.subckt MAJ3_X1 A B C Y VDD VSS
XMN1 shared_n B VSS VSS sg13_lv_nmos w=0.520u l=0.130u ng=1 m=1
XMN2 shared_n A VSS VSS sg13_lv_nmos w=0.520u l=0.130u ng=1 m=1
XMN3 maj_b C shared_n VSS sg13_lv_nmos w=0.520u l=0.130u ng=1 m=1
XMN4 maj_b A series_n VSS sg13_lv_nmos w=0.520u l=0.130u ng=1 m=1
XMN5 series_n B VSS VSS sg13_lv_nmos w=0.520u l=0.130u ng=1 m=1
XMP1 shared_p B VDD VDD sg13_lv_pmos w=0.880u l=0.130u ng=1 m=1
XMP2 shared_p A VDD VDD sg13_lv_pmos w=0.880u l=0.130u ng=1 m=1
XMP3 maj_b C shared_p VDD sg13_lv_pmos w=0.880u l=0.130u ng=1 m=1
XMP4 maj_b A series_p VDD sg13_lv_pmos w=0.880u l=0.130u ng=1 m=1
XMP5 series_p B VDD VDD sg13_lv_pmos w=0.880u l=0.130u ng=1 m=1
XMN6 Y maj_b VSS VSS sg13_lv_nmos w=0.560u l=0.130u ng=1 m=1
XMP6 Y maj_b VDD VDD sg13_lv_pmos w=0.840u l=0.130u ng=1 m=1
.ends
