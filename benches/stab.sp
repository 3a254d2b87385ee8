* gayal-front stability bench: S-parameters from 0.1 to 10 GHz at gain codes 0 and 7.
* Port 1 drives RFIN through the off-chip Lg, port 2 loads RFOUT. Writes stab_c0.txt and stab_c7.txt
* (frequency, real and imaginary parts of S11 S12 S21 S22); benches/measure.py prints the least
* Edwards-Sinsky mu over the sweep (mu_min, once per code) and K and |Delta| at 0.1 and 10 GHz.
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
foreach k 0 7
  alterparam code=$k
  reset
  sp dec 40 0.1e9 10e9
  let s11re = real(s_1_1)
  let s11im = imag(s_1_1)
  let s12re = real(s_1_2)
  let s12im = imag(s_1_2)
  let s21re = real(s_2_1)
  let s21im = imag(s_2_1)
  let s22re = real(s_2_2)
  let s22im = imag(s_2_2)
  wrdata stab_c{$k}.txt s11re s11im s12re s12im s21re s21im s22re s22im
end
.endc
.end
