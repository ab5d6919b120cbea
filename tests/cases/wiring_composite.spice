* CASE_PAIR: CASE_WIRE into CASE_BUF through the net link, written by hand for the wiring tests in
* tests/test_compare.py. CASE_BUF takes its ports in another order than CASE_WIRE.
.subckt CASE_BUF Z VDD VSS I
X0 Z I VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Z I VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cb0 I VSS 0.3f
Cb1 Z I 1.1e-16
Cb2 VDD I 2e-16
Cb3 Z VSS 0.6f
.ends CASE_BUF

.subckt CASE_PAIR IN OUT VDD VSS
x0 IN link VDD VSS CASE_WIRE
x1 OUT VDD VSS link CASE_BUF
Ctop link OUT 0.5f
.ends CASE_PAIR
