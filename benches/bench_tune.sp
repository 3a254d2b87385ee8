* Bench fixture: the TUNE pins of lna_tank, static CMOS at {vdd} levels through 200 ohm.
* tune=4 is the locked TUNE code: every deck runs there unless it sets its own.
.param tune=4
.csparam tune_locked={tune}
.param tb2={floor(tune/4)} tb1={floor(tune/2)-2*floor(tune/4)} tb0={tune-2*floor(tune/2)}
VT2 tune2s 0 {vdd*tb2}
RT2 tune2s tune2 200
VT1 tune1s 0 {vdd*tb1}
RT1 tune1s tune1 200
VT0 tune0s 0 {vdd*tb0}
RT0 tune0s tune0 200
