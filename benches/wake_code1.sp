* gayal-front wake bench at code 1: a long sleep at code 1, then PD falls at t_w1. The aux bias
* recharges from the PD clamp at one LSB, the slowest code to wake. The tone is on RFIN from 5 ns
* before the release; benches/measure.py prints settle_us, settle_c1_us and gain_c1_db.
.include ../ip/gayal_front_ms.sp
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_tune.sp
.include bench_wake.sp
.param vdd=1.2
* The window is 0.4 us and the release at 37.5 ns, as in the deck wake.
.param t_w1=37.5n t_tone=32.5n
.csparam t_stop=0.4375u
VPD pds 0 pwl(0 {vdd} {t_w1} {vdd} {t_w1+100p} 0)
VG2 g2s 0 0
VG1 g1s 0 0
VG0 g0s 0 {vdd}
.end
