* gayal_front: the macro top. lna_core with the on-chip source and drain coils (Ls, Ld, Q 10) and the
* output match. The gate coil Lg (Q 30) is off-chip and belongs to the bench.
.include lna_core.sp
.include lna_out.sp
.include coils.sp
.include lna_tank.sp
.subckt gayal_front RFIN RFOUT VDD VSS IREF PD G2 G1 G0 TUNE2 TUNE1 TUNE0 FC
xcore RFIN src d VDD VSS IREF PD G2 G1 G0 FC lna_core
* Ls: 2.05 nH sets Re(Zin) near 50 ohm with M1's wT and Cm/C_T.
xls src VSS coil l=2.05n q=10
* Ld: 2.28 nH resonates D (M2, M4, the D clamp, lna_out, lna_tank at TUNE 4) at 2.44 GHz.
xld VDD d coil l=2.28n q=10
xout d RFOUT VSS lna_out
xtank d TUNE2 TUNE1 TUNE0 VDD VSS PD lna_tank
.ends gayal_front
