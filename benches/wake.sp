* gayal-front wake bench: the whole circuit wakes from a long sleep at code 7 (PD falls at t_w1), with
* the tone on RFIN; benches/measure.py prints settle_us and gain_db. The window after the release is
* 1.2 us, so a settling time past the 1 us limit shows as such (the final value is read in the
* window's last 100 ns). The wake-up after a short PD pulse and the one at code 1 are the decks
* wake_pulse and wake_code1, run beside this one.
.include ../ip/gayal_front_ms.sp
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_wake.sp
.param vdd=1.2
.param t_w1=0.1u
.csparam t_stop=1.3u
VPD pds 0 pwl(0 {vdd} {t_w1} {vdd} {t_w1+100p} 0)
VG2 g2s 0 {vdd}
VG1 g1s 0 {vdd}
VG0 g0s 0 {vdd}
.end
