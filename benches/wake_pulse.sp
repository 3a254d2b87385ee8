* gayal-front wake bench after a 12 ns PD pulse while awake, at code 7 (review R7): the sequencer must
* run a whole count. The macro starts awake from the operating point; RST_N rises at 20 ns and fc
* opens on the eighth rising CLK edge after it (255 ns). The pulse, 300-312 ns, falls between the
* rising CLK edges at 286.25 and 317.5 ns, in the same clock phase as a pulse at 800-812 ns after a
* wake-up from a long sleep. The tone is on RFIN from 5 ns before the release; benches/measure.py
* prints settle_us and gain_db.
.include ../ip/gayal_front_ms.sp
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_tune.sp
.include bench_wake.sp
.param vdd=1.2
* The window is 0.4 us, as in the deck wake. While FC is closed the gain sits 0.99 dB below its
* settled value with about 0.02 dB of clock ripple, so settle_us reads either the bias settling
* (0.14 us at tt) or FC's opening (0.22 us) on a few thousandths of a dB.
.param t_p1=0.3u t_w2=0.312u t_tone=307n
.csparam t_stop=0.712u
VPD pds 0 pwl(0 0 {t_p1} 0 {t_p1+100p} {vdd} {t_w2} {vdd} {t_w2+100p} 0)
VG2 g2s 0 {vdd}
VG1 g1s 0 {vdd}
VG0 g0s 0 {vdd}
.end
