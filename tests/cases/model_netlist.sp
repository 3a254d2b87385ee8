* A small extracted core for tests/test_model.py: two M1 fingers (the second drawn with drain and
* source swapped), one finger of each other RF device, the three MIMs of the input, and wiring.
.subckt lna_core RFIN SRC D VDD VSS IREF PD G2 G1 G0 FC
X0 xrf_d1 xrf_g1 SRC VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0 rfmode=1
X1 SRC xrf_g1 xrf_d1 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 rfmode=1
X2 D vcas xrf_d1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 rfmode=1
X3 xrf_d3 xrf_g3 VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 rfmode=1
X4 xrf_d3 vcas D VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 rfmode=1
X14 D D VDD VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X15 VDD D D VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X5 vb1 vb1 VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X6 RFIN xrf_g1 cap_cmim l=40u w=40u
X7 xrf_g1 SRC cap_cmim l=7.25u w=7.25u
X8 xrf_g1 xrf_g3 cap_cmim l=13.5u w=13.5u
X9 vb1 xrf_g1 VSS rppd l=19u w=0.5u b=0
Cw0 xrf_g1 VSS 10f
Cw1 SRC xrf_g1 2f
Cw2 xrf_g1 xrf_g3 1f
Cw3 vb1 xrf_g1 3f
Cw4 D VSS 1.5e-14
.ends lna_core
