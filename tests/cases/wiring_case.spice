* CASE_WIRE: an inverter pair with wiring capacitors to ground, to the rails and between nets, written by hand
* for the wiring tests in tests/test_compare.py in the form that signoff extract writes.
.subckt CASE_WIRE A Y VDD VSS
X0 mid A VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 mid A VDD VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u
+ w=0.4u l=0.13u pre_layout=0
Cw0 A mid 1.36197e-15
Cw1 mid VDD 0.25f
X2 Y mid VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X3 Y mid VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw2 VSS mid 410a
Cw3 Y mid 2.5e-16
Cw4 mid 0 0.0007p
Cw5 A VSS 3.2394e-16
Cw6 Y 0 1.2E-16
cw7 Y VDD 75e-3f
.ends CASE_WIRE
