* gayal-front wake bench with a short PD pulse: awake at code 7 from t_w1, then a 12 ns PD pulse
* (600-612 ns) that holds no rising CLK edge; the sequencer must run a whole count again. Prints
* settle_us and gain_db for both wake-ups; the second window is 1.2 us.
.include ../ip/gayal_front_ms.sp
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_wake.sp
.param vdd=1.2
.param t_w1=0.1u t_p1=0.6u t_w2=0.612u
.csparam t_stop=1.812u
VPD pds 0 pwl(0 {vdd} {t_w1} {vdd} {t_w1+100p} 0 {t_p1} 0 {t_p1+100p} {vdd} {t_w2} {vdd} {t_w2+100p} 0)
VG2 g2s 0 {vdd}
VG1 g1s 0 {vdd}
VG0 g0s 0 {vdd}
.end
