* gayal-front clamp bench: the D clamp of lna_core in DC conduction. The core sleeps (PD high), so
* M2 and M4 are off and all the current into D is the clamp's. D is swept from VDD to VDD + 1 V.
* Prints the clamp's current at 0.4, 0.6 and 0.8 V above VDD; clamp_ma (0.8 V) is judged.
.include ../ip/lna_core.sp
.include bench_supply.sp
.include bench_pins.sp
.param vdd=1.2
XCORE rfin src d vdd 0 iref pd g2 g1 g0 fc lna_core
RIN rfin 0 50
VSRC src 0 0
VD d vdd dc 0
.control
set num_threads=1
alterparam pd=1
reset
dc vd 0 1.0 0.01
let clamp = -i(vd)*1e3
let clamp_0v4_ua = clamp[40]*1e3
let clamp_0v6_ma = clamp[60]
let clamp_ma = clamp[80]
echo clamp_0v4_ua = $&clamp_0v4_ua
echo clamp_0v6_ma = $&clamp_0v6_ma
echo clamp_ma = $&clamp_ma
.endc
.end
