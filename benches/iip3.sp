* gayal-front IIP3 bench (stretch row): two tones at 2.40 and 2.42 GHz, -35 dBm available each, from a
* 50 ohm source through the off-chip Lg, gain code 7, RFOUT into 50 ohm. The tones are 120 and 121 times
* the 20 MHz spacing, so a window of whole 50 ns periods reads the four lines coherently.
* Writes iip3.txt (time, out); benches/measure.py fits IIP3 per side and prints the worse.
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_tune.sp
.include bench_pins.sp
.param vdd=1.2
* EMF amplitude per tone for -35 dBm available into 50 ohm: sqrt(8*50*10^(-6.5)) = 11.25 mV.
VS1 vs1 0 dc 0 sin(0 11.247m 2.40e9)
VS2 vs vs1 dc 0 sin(0 11.247m 2.42e9)
RS vs p1 50
XLG p1 rfin coil l=10.8n q=30
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
RL rfout 0 50
* One 50 ns period after 30 ns is read: a second one (to 160 ns) moved IIP3 by 0.005 dB, and reading
* after 30 ns in place of 50 ns moved it by 0.013 dB with the same two-tone gain. The 4 ps step stays,
* since 8 ps moved IIP3 by 0.07 dB and the two-tone gain by 0.02 dB (tt, extracted).
.control
set num_threads=1
alterparam code=7
reset
tran 4p 80n 0 4p
let out = v(rfout)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt out
.endc
.end
