* gayal-front code-step bench: the macro awake at code 7 takes a step to code 0 and back to 7, with a
* -40 dBm 2.4 GHz tone on RFIN from 50 ohm through the off-chip Lg and RFOUT into 50 ohm. PD and FC are
* held low (the bias is settled in the operating point). Every logic pin is driven through 200 ohm, as
* from a CMOS driver, and the code pins move with 100 ps edges. Writes codestep.txt (time, src, out,
* code); benches/measure.py prints, per step, settle_us (within 1 dB), settle_fine_us (within 0.1 dB)
* and the gain at the window's end.
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_tune.sp
.param vdd=1.2
* Each window is 0.35 us long and its final gain is read in its last 100 ns; a step still outside
* 0.1 dB at its window's end fails the run, so a slower step fails rather than reading short. Against
* windows of 0.5 us the settling moved by at most 1.1 ns, and against the 1 us windows before them by
* at most 1.6 ns, the gain by 0.003 dB (tt, ss_cold and ff_hot, extracted). The tone starts 5 ns
* (12 periods) before the first step, and the record with it.
.param t_down=30n t_up=0.38u t_tone=25n
.csparam t_save={t_tone}
.csparam t_stop=0.73u
* -40 dBm available from 50 ohm: EMF amplitude sqrt(8*50*1e-7) = 6.325 mV.
VS vs 0 dc 0 sin(0 6.325m 2.4e9 {t_tone})
RS vs p1 50
XLG p1 rfin coil l=10.8n q=30
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
RL rfout 0 50
VPD pds 0 0
RPD pds pd 200
VFC fcs 0 0
RFC fcs fc 200
* all three bits fall at t_down and rise at t_up
VG2 g2s 0 pwl(0 {vdd} {t_down} {vdd} {t_down+100p} 0 {t_up} 0 {t_up+100p} {vdd})
RG2 g2s g2 200
VG1 g1s 0 pwl(0 {vdd} {t_down} {vdd} {t_down+100p} 0 {t_up} 0 {t_up+100p} {vdd})
RG1 g1s g1 200
VG0 g0s 0 pwl(0 {vdd} {t_down} {vdd} {t_down+100p} 0 {t_up} 0 {t_up+100p} {vdd})
RG0 g0s g0 200
.save v(vs) v(rfout) v(g2) v(g1) v(g0) v(vdds)
* Trapezoidal integration at reltol 1e-3 with KLU, as in the wake decks (bench_wake.sp).
.options method=trap reltol=1e-3 klu
.control
set num_threads=1
tran 40p $&t_stop $&t_save 40p
let src = v(vs)
let out = v(rfout)
let half = v(vdds)/2
let code = 4*(v(g2) gt half) + 2*(v(g1) gt half) + (v(g0) gt half)
set wr_singlescale
set wr_vecnames
wrdata codestep.txt src out code
.endc
.end
