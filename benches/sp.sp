* gayal-front sp bench: S-parameters at 2.4 GHz on every gain code, and the operating point.
* Port 1 (50 ohm) drives RFIN through the off-chip gate coil Lg (Q 30); port 2 (50 ohm) loads RFOUT.
* Prints per code: s11_cK_db, gain_cK_db (S21) at 2.4 GHz, s11_hi_cK_db and gain_hi_cK_db at the upper
* band edge 2.4835 GHz, s11_band_db at both edges, i_vdd_cK_ma, i_iref_cK_ua, p_cK_mw, and
* writes sp_codes.txt, from which benches/measure.py prints the judged figures (s11_db x8,
* gain_c7_db, gain_step_db x7, gain_span_db, meets_s11_gain, power_c7_mw).
* Power = VDD*(I_VDD + I_IREF), from the .op.
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_tune.sp
.include bench_pins.sp
.param vdd=1.2
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
XLG p1 rfin coil l=10.8n q=30
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.options keepopinfo klu
.csparam vdd_pins={vdd}
.control
set num_threads=1
let s11v = vector(8)*0
let s21v = vector(8)*0
let pv = vector(8)*0
foreach k 0 1 2 3 4 5 6 7
* the code pins by alter, with the bits of bench_pins.sp's b2..b0: alterparam and reset re-read the
* netlist, a quarter of the run's time, for the same figures (tt, ss_cold and a mismatch sample at
* ss_hot, extracted)
  let b2 = floor($k/4)
  let b1 = floor($k/2) - 2*floor($k/4)
  let b0 = $k - 2*floor($k/2)
  let v2 = vdd_pins*b2
  let v1 = vdd_pins*b1
  let v0 = vdd_pins*b0
  alter vg2 dc = $&v2
  alter vg1 dc = $&v1
  alter vg0 dc = $&v0
* One sweep a code, with 2.4 GHz and the upper band edge among its points; keepopinfo keeps the
* operating point that it solves as the plot opN, which gives the power.
  sp lin 3 2.3165e9 2.4835e9
  let n = $k + 1
  set plotno = $&n
  let s11 = db(s_1_1[1])
  let s21 = db(s_2_1[1])
  let s11_hi = db(s_1_1[2])
  let s21_hi = db(s_2_1[2])
  let s11v[$k] = s11
  let s21v[$k] = s21
  setplot op$plotno
  let ivdd = i(vddm)*1e3
  let iiref = i(virefm)*1e6
  let pw = v(vdds)*(ivdd + iiref*1e-3)
  let pv[$k] = pw
  echo i_vdd_c{$k}_ma = $&ivdd
  echo i_iref_c{$k}_ua = $&iiref
  echo p_c{$k}_mw = $&pw
  setplot sp$plotno
  echo s11_hi_c{$k}_db = $&s11_hi
  echo gain_hi_c{$k}_db = $&s21_hi
  echo s11_band_db = $&s11_hi
  echo s11_c{$k}_db = $&s11
  echo gain_c{$k}_db = $&s21
  echo s11_band_db = $&s11
end
setplot new
let code = vector(8)
let s11_db = const.s11v
let s21_db = const.s21v
let p_mw = const.pv
setscale code
set wr_singlescale
set wr_vecnames
wrdata sp_codes.txt s11_db s21_db p_mw
.endc
.end
