* FA_X1 schematic, written by vumaj/schematic.py from cells/fa/fa.py and cells/fa/FA_X1.toml
.subckt FA_X1 A B CI S CO VDD VSS
XMN1 carry_n A VSS VSS sg13_lv_nmos w=0.610u l=0.130u ng=1 m=1
XMN2 carry_n B VSS VSS sg13_lv_nmos w=0.610u l=0.130u ng=1 m=1
XMN3 co_b CI carry_n VSS sg13_lv_nmos w=0.610u l=0.130u ng=1 m=1
XMN4 co_b A series_n VSS sg13_lv_nmos w=0.610u l=0.130u ng=1 m=1
XMN5 series_n B VSS VSS sg13_lv_nmos w=0.610u l=0.130u ng=1 m=1
XMP1 carry_p A VDD VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMP2 carry_p B VDD VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMP3 co_b CI carry_p VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMP4 co_b A series_p VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMP5 series_p B VDD VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMN6 CO co_b VSS VSS sg13_lv_nmos w=0.740u l=0.130u ng=1 m=1
XMP6 CO co_b VDD VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMN7 nor B VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMN8 nor A VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMP7 nor_p B VDD VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMP8 nor A nor_p VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMN9 and_n B VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMN10 p A and_n VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMN11 p nor VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMP9 pull_p B VDD VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMP10 pull_p A VDD VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMP11 p nor pull_p VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMN12 nor2 p VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMN13 nor2 CI VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMP12 nor2_p p VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1 m=1
XMP13 nor2 CI nor2_p VDD sg13_lv_pmos w=0.300u l=0.130u ng=1 m=1
XMN14 and2_n p VSS VSS sg13_lv_nmos w=0.500u l=0.130u ng=1 m=1
XMN15 S CI and2_n VSS sg13_lv_nmos w=0.500u l=0.130u ng=1 m=1
XMN16 S nor2 VSS VSS sg13_lv_nmos w=0.500u l=0.130u ng=1 m=1
XMP14 pull2_p p VDD VDD sg13_lv_pmos w=0.600u l=0.130u ng=1 m=1
XMP15 pull2_p CI VDD VDD sg13_lv_pmos w=0.600u l=0.130u ng=1 m=1
XMP16 S nor2 pull2_p VDD sg13_lv_pmos w=0.600u l=0.130u ng=1 m=1
.ends
