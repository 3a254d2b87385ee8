* gayal-front wake bench: the whole circuit wakes from a long sleep at code 7 (PD falls at t_w1), and
* again after a 12 ns PD pulse while awake (800-812 ns, between the rising CLK edges at 786.25 and
* 817.5 ns), after which the sequencer must run a whole count. The tone is on RFIN throughout;
* benches/measure.py prints settle_us and gain_db for each wake-up. The second window is 1.2 us, so a
* settling time past the 1 us limit shows as such (the final value is read in a window's last
* 100 ns). The first window is 0.7 us, so a first wake-up slower than 0.6 us fails the row here even
* below its limit. The wake-up at code 1 is the deck wake_code1, run beside this one.
.include ../ip/gayal_front_ms.sp
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_tune.sp
.include bench_wake.sp
.param vdd=1.2
.param t_w1=0.1u t_p1=0.8u t_w2=0.812u
.csparam t_stop=2.012u
VPD pds 0 pwl(0 {vdd} {t_w1} {vdd} {t_w1+100p} 0 {t_p1} 0 {t_p1+100p} {vdd} {t_w2} {vdd} {t_w2+100p} 0)
VG2 g2s 0 {vdd}
VG1 g1s 0 {vdd}
VG0 g0s 0 {vdd}
.end
