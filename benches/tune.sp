* gayal-front band-tuning bench: S-parameters of the macro at gain code 7 over the eight TUNE codes.
* Port 1 (50 ohm) drives RFIN through the off-chip Lg; port 2 (50 ohm) loads RFOUT. Writes tune_tK.txt
* (frequency, S21 in dB over 2.0-2.9 GHz) for every TUNE code, and tune_edge_tT_cC.txt (the four
* S-parameters over 0.1-10 GHz) at TUNE 0 and 7 on gain codes 0 and 7; benches/measure.py tune
* prints the peak frequencies, their steps and span, the centring code's gain and the edge figures.
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_tune.sp
.include bench_pins.sp
.param vdd=1.2
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
XLG p1 rfin coil l=10.8n q=30
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
* KLU: the figures of the default solver to five significant digits in about three quarters of the time
* (tt, extracted).
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let locked = tune_locked
echo tune_locked = $&locked
alterparam code=7
foreach t 0 1 2 3 4 5 6 7
  alterparam tune=$t
  reset
  sp lin 181 2.0e9 2.9e9
  let s21_db = db(s_2_1)
  wrdata tune_t{$t}.txt s21_db
end
foreach t 0 7
  foreach k 0 7
    alterparam tune=$t
    alterparam code=$k
    reset
    sp lin 1 2.44e9 2.44e9
    let s11 = db(s_1_1)
    echo s11_db = $&s11
    echo s11_t{$t}_c{$k}_db = $&s11
    sp dec 40 0.1e9 10e9
    let s11re = real(s_1_1)
    let s11im = imag(s_1_1)
    let s12re = real(s_1_2)
    let s12im = imag(s_1_2)
    let s21re = real(s_2_1)
    let s21im = imag(s_2_1)
    let s22re = real(s_2_2)
    let s22im = imag(s_2_2)
    wrdata tune_edge_t{$t}_c{$k}.txt s11re s11im s12re s12im s21re s21im s22re s22im
  end
end
.endc
.end
