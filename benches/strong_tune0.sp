* gayal-front strong-input bench at code 7 and TUNE 0, where all three switch nodes of lna_tank are off
* and swing with D (bench_strong.sp).
.include bench_strong.sp
* TUNE 0 in place of the locked code
.param tune=0
VG2 g2s 0 {vdd}
VG1 g1s 0 {vdd}
VG0 g0s 0 {vdd}
.end
