* gayal-front wake bench: the whole circuit (gayal_front_ms: every analog block in transistors and the
* sequencer rtl/wake_seq.sv in Icarus through d_cosim) wakes three times, with a -40 dBm 2.4 GHz tone
* on RFIN from 50 ohm through the off-chip Lg and RFOUT into 50 ohm:
*  1. from sleep at code 7 (PD falls at t_w1);
*  2. after a PD pulse of 12 ns (1290-1302 ns) that holds no rising CLK edge, code 7;
*  3. after a longer sleep in which the code moves to 1: the aux bias recharges at one LSB (second
*     review, case 1).
* CLK (32 MHz), RST_N and PD are CMOS at {vdd} levels with 100 ps edges through 50 ohm (CLK) and
* 200 ohm. Writes wake.txt (time, pd, src, out, code); benches/measure.py prints settle_us per
* wake-up, gain_db for the code-7 wake-ups and gain_c1_db, settle_c1_us for the third.
.include ../ip/gayal_front_ms.sp
.include ../ip/gayal_front.sp
.include bench_supply.sp
.param vdd=1.2
* Each wake-up window is at least 1.19 us, so a settling time past the 1 us limit shows as such
* (measure.py takes the final value from the window's last 100 ns); the run ends at 4.0 us.
.param t_w1=0.1u t_p1=1.29u t_w2=1.302u t_s3=2.502u t_c3=2.6u t_w3=2.8u
* -40 dBm available from 50 ohm: EMF amplitude sqrt(8*50*1e-7) = 6.325 mV.
VS vs 0 dc 0 sin(0 6.325m 2.4e9)
RS vs p1 50
XLG p1 rfin coil l=10.8n q=30
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 clk rst_n gayal_front_ms
RL rfout 0 50
* CLK: 32 MHz, 100 ps edges; rising edges at 5 ns + k*31.25 ns.
VCLK clks 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCLK clks clk 50
VRST rsts 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rsts rst_n 200
VPD pds 0 pwl(0 {vdd} {t_w1} {vdd} {t_w1+100p} 0 {t_p1} 0 {t_p1+100p} {vdd} {t_w2} {vdd} {t_w2+100p} 0
+ {t_s3} 0 {t_s3+100p} {vdd} {t_w3} {vdd} {t_w3+100p} 0)
RPD pds pd 200
* Code 7 until t_c3 (inside the third sleep), then code 1.
VG2 g2s 0 pwl(0 {vdd} {t_c3} {vdd} {t_c3+100p} 0)
RG2 g2s g2 200
VG1 g1s 0 pwl(0 {vdd} {t_c3} {vdd} {t_c3+100p} 0)
RG1 g1s g1 200
VG0 g0s 0 {vdd}
RG0 g0s g0 200
.save v(pd) v(vs) v(rfout) v(g2) v(g1) v(g0) v(vdds)
* Trapezoidal integration and reltol 1e-3 in this deck alone (the configuration sets gear, 1e-4):
* gear's numerical damping read the tone 0.4 dB low at 1e-3, and gear at 1e-4 took 18 minutes a
* corner. On an earlier timeline of this deck at tt (PD released at 0.3 us, read at 0.49 us, before FC
* opened) the tone gain read 15.88 dB (gear, 1e-4), 15.50 dB (gear, 1e-3) and 15.87 dB (trap, 1e-3),
* the last in a quarter of the time of the first (scratch copies, schematic).
.options method=trap reltol=1e-3
.control
set num_threads=1
tran 20p 4.0u 0 20p
let src = v(vs)
let out = v(rfout)
let half = v(vdds)/2
let code = 4*(v(g2) gt half) + 2*(v(g1) gt half) + (v(g0) gt half)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
wrdata wake.txt pd src out code
.endc
.end
