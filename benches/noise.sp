* gayal-front noise bench: .noise around 2.4 GHz on every gain code (code 7 is judged).
* The source is a 50 ohm resistor held at 290 K at every corner, so the noise figure is referred to
* the standard source: after each reset the deck reads the resistor's temperature and sets its dtemp
* to 16.85 C less that (ngspice 45 read the instance parameter temp=16.85 as 317 K in noise, and
* dtemp as given; checked on a lone resistor at -40, 27 and 85 C). The 50 ohm load is noiseless
* (the DUT's own NF). The gate coil Lg (Q 30) is the bench's, at the corner's temperature. Default sparse solver: KLU breaks .noise.
* Writes noise_cK.txt (frequency, inoise in V/rtHz referred to the source EMF) for K = 0..7;
* benches/measure.py prints nf_cK_db for each; nf_c7_db is the judged one.
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_tune.sp
.include bench_pins.sp
.param vdd=1.2
VS vs 0 dc 0 ac 1
RS vs p1 50
XLG p1 rfin coil l=10.8n q=30
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
RL rfout 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  op
  let rs_temp = @rs[temp]
  let rs_dtemp = 16.85 - rs_temp
  alter rs dtemp = $&rs_dtemp
  noise v(rfout) vs lin 5 2.3e9 2.5e9
* noise leaves the integrated plot current; the spectra are in the one before it
  setplot previous
  let inoise = inoise_spectrum
  wrdata noise_c{$k}.txt inoise
end
.endc
.end
