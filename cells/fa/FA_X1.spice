* FA_X1 schematic, written by vumaj/schematic.py from cells/fa/fa.py and cells/fa/FA_X1.toml
.subckt FA_X1 A B CI S CO VDD VSS
XMN1 carry_n A VSS VSS sg13_lv_nmos w=0.560u l=0.130u ng=1 m=1
XMN2 carry_n B VSS VSS sg13_lv_nmos w=0.560u l=0.130u ng=1 m=1
XMN3 co_b CI carry_n VSS sg13_lv_nmos w=0.560u l=0.130u ng=1 m=1
XMN4 co_b A series_n VSS sg13_lv_nmos w=0.560u l=0.130u ng=1 m=1
XMN5 series_n B VSS VSS sg13_lv_nmos w=0.560u l=0.130u ng=1 m=1
XMP1 carry_p A VDD VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMP2 carry_p B VDD VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMP3 co_b CI carry_p VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMP4 co_b A series_p VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMP5 series_p B VDD VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMN6 any_n A VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMN7 any_n B VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMN8 any_n CI VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMN9 s_b co_b any_n VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMN10 s_b CI stack_n2 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMN11 stack_n2 A stack_n1 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMN12 stack_n1 B VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMP6 any_p A VDD VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMP7 any_p B VDD VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMP8 any_p CI VDD VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMP9 s_b co_b any_p VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMP10 s_b CI stack_p2 VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMP11 stack_p2 A stack_p1 VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMP12 stack_p1 B VDD VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMN13 CO co_b VSS VSS sg13_lv_nmos w=0.740u l=0.130u ng=1 m=1
XMP13 CO co_b VDD VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
XMN14 S s_b VSS VSS sg13_lv_nmos w=0.740u l=0.130u ng=1 m=1
XMP14 S s_b VDD VDD sg13_lv_pmos w=0.990u l=0.130u ng=1 m=1
.ends
