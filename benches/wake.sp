* gayal-front wake bench: the whole circuit wakes from a long sleep at code 7 (PD falls at t_w1), with
* the tone on RFIN from 5 ns before the release. benches/measure.py prints settle_us and gain_db.
* The wake-up after a 12 ns PD pulse is the deck wake_pulse and the wake-up at code 1 the deck
* wake_code1, both run beside this one.
.include ../ip/gayal_front_ms.sp
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_tune.sp
.include bench_wake.sp
.param vdd=1.2
* The window is 0.4 us. Against the window of 0.5 us before it (which read as windows of 0.7 and
* 1.2 us did at tt and ss_cold), it read the settling within 0.0001 us and the gain within 0.005 dB
* at tt, ss_cold and ff_hot (extracted); one of 0.35 us read the gain at ss_cold 0.02 dB high. A
* wake-up still outside 1 dB at the window's end fails the run. The release comes 1.25 ns after a
* rising CLK edge, as in the other wake decks, and after RST_N has risen.
.param t_w1=37.5n t_tone=32.5n
.csparam t_stop=0.4375u
VPD pds 0 pwl(0 {vdd} {t_w1} {vdd} {t_w1+100p} 0)
VG2 g2s 0 {vdd}
VG1 g1s 0 {vdd}
VG0 g0s 0 {vdd}
.end
