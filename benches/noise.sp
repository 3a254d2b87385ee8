* gayal-front noise bench: .noise at gain code 7 around 2.4 GHz.
* The source is a 50 ohm resistor held at 290 K (temp=16.85 C) at every corner, so the noise figure
* is referred to the standard source; the 50 ohm load is noiseless (the DUT's own NF). The gate coil
* Lg (Q 30) is the bench's, at the corner's temperature. Default sparse solver: KLU breaks .noise.
* Writes noise.txt (frequency, inoise in V/rtHz referred to the source EMF); benches/measure.py
* prints nf_c7_db from it.
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_pins.sp
.param vdd=1.2
VS vs 0 dc 0 ac 1
RS vs p1 50 temp=16.85
XLG p1 rfin coil l=11.3n q=30
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 fc gayal_front
RL rfout 0 50 noisy=0
.control
set num_threads=1
alterparam code=7
reset
noise v(rfout) vs lin 5 2.3e9 2.5e9
setplot noise1
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise
.endc
.end
