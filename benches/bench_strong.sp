* Bench fixture of gayal-front's strong-input decks (strong, strong_code0): the macro awake at a fixed
* code with the bias settled in the operating point, a -40 dBm wanted tone at 2.40 GHz, and a
* -10 dBm burst at 2.45 GHz (pin_burst) from t_on to t_off with 2 ns ramps, both from 50 ohm through
* the off-chip Lg; RFOUT into 50 ohm. The swing at D is steady 10 ns into the burst. The deck gives the
* code pins (g2s, g1s, g0s); TUNE is the locked code of bench_tune.sp unless the deck sets its own.
* Inner nets are named as Magic extracts them (xrf_d1 for the schematic's xrf.d1), so the deck runs
* on the extracted core only.
* Writes strong.txt for benches/measure.py: the wanted tone's EMF, RFOUT, the burst envelope and the
* terminals of M1-M4, the fast-charge switch and the D clamp (D and VDD), and the nodes of lna_tank's
* switches, drivers and off-node bias.
.include ../ip/gayal_front.sp
.include bench_supply.sp
.include bench_tune.sp
.param vdd=1.2
.param pin_burst=-10
* the burst's EMF amplitude from 50 ohm, sqrt(8*50*P)
.param burst_dbm={pin_burst}
.param burst_amplitude={sqrt(0.4*pow(10, burst_dbm/10))}
* The burst starts at 15 ns: benches/measure.py reads the wanted tone's gain from 10 ns, when the tone
* has settled, to the burst's start. 15 ns is 20 ns earlier than the 35 ns of before, 48 periods of
* the wanted tone and 49 of the burst, so both meet the burst's start at the same phase as before.
* The record ends 23 ns after the burst: the tone's recovery (about 2 ns) and the 10 ns in which
* benches/measure.py reads the gain after it, twice over.
.param t_on=15n t_off=55n t_stop=80n
.csparam t_end={t_stop}
* -40 dBm available from 50 ohm: EMF amplitude sqrt(8*50*1e-7) = 6.325 mV.
VS vs 0 dc 0 sin(0 6.325m 2.40e9)
VENV env 0 pwl(0 0 {t_on} 0 {t_on+2n} 1 {t_off} 1 {t_off+2n} 0)
BBURST vb vs v = v(env)*burst_amplitude*sin(2*3.14159265358979*2.45e9*time)
RS vb p1 50
XLG p1 rfin coil l=10.8n q=30
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
RL rfout 0 50
VPD pds 0 0
RPD pds pd 200
VFC fcs 0 0
RFC fcs fc 200
RG2 g2s g2 200
RG1 g1s g1 200
RG0 g0s g0 200
.save v(vs) v(env) v(rfout) v(vdds) v(xdut.d) v(xdut.src) v(xdut.xcore.vcas) v(xdut.xcore.vb1)
+ v(xdut.xcore.fci) v(xdut.xcore.xrf_g1) v(xdut.xcore.xrf_d1) v(xdut.xcore.xrf_g3)
+ v(xdut.xcore.xrf_d3) v(xdut.xcore.xrf_fcb)
+ v(xdut.xtank.n0) v(xdut.xtank.n1) v(xdut.xtank.n2) v(xdut.xtank.s0) v(xdut.xtank.s1) v(xdut.xtank.s2)
+ v(xdut.xtank.b0) v(xdut.xtank.b1) v(xdut.xtank.b2) v(xdut.xtank.t0) v(xdut.xtank.t1) v(xdut.xtank.t2)
+ v(pd) v(tune0) v(tune1) v(tune2) v(xdut.xtank.f0) v(xdut.xtank.f1) v(xdut.xtank.f2) v(xdut.xtank.mid) v(xdut.xtank.vtop)
* Trapezoidal integration at reltol 1e-3 with KLU, as in the wake decks, and a 10 ps step for the peaks.
* Gear at reltol 1e-3 stopped with 'timestep too small' as the burst reached full swing, and trap at
* reltol 1e-4 stopped at the first step at ff_cold with the D clamp in (scratch copies, extracted core).
.options method=trap reltol=1e-3 klu
.control
set num_threads=1
tran 10p $&t_end 0 10p
let src = v(vs)
let out = v(rfout)
let burst = v(env)
let vdd = v(vdds)
let d = v(xdut.d)
let s = v(xdut.src)
let vcas = v(xdut.xcore.vcas)
let vb1 = v(xdut.xcore.vb1)
let fc = v(xdut.xcore.fci)
let fcb = v(xdut.xcore.xrf_fcb)
let g1 = v(xdut.xcore.xrf_g1)
let d1 = v(xdut.xcore.xrf_d1)
let g3 = v(xdut.xcore.xrf_g3)
let d3 = v(xdut.xcore.xrf_d3)
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let tune0 = v(tune0)
let tune1 = v(tune1)
let tune2 = v(tune2)
let n0 = v(xdut.xtank.n0)
let n1 = v(xdut.xtank.n1)
let n2 = v(xdut.xtank.n2)
let s0 = v(xdut.xtank.s0)
let s1 = v(xdut.xtank.s1)
let s2 = v(xdut.xtank.s2)
let b0 = v(xdut.xtank.b0)
let b1 = v(xdut.xtank.b1)
let b2 = v(xdut.xtank.b2)
let t0 = v(xdut.xtank.t0)
let t1 = v(xdut.xtank.t1)
let t2 = v(xdut.xtank.t2)
let f0 = v(xdut.xtank.f0)
let f1 = v(xdut.xtank.f1)
let f2 = v(xdut.xtank.f2)
let mid = v(xdut.xtank.mid)
let vtop = v(xdut.xtank.vtop)
wrdata strong.txt src out burst vdd d s vcas vb1 fc fcb g1 d1 g3 d3 pd tune0 tune1 tune2
+ n0 n1 n2 s0 s1 s2 b0 b1 b2 t0 t1 t2 f0 f1 f2 mid vtop
.endc
.end
