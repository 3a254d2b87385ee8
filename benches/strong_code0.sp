* gayal-front strong-input bench at code 0 (bench_strong.sp).
.include bench_strong.sp
VG2 g2s 0 0
VG1 g1s 0 0
VG0 g0s 0 0
.end
