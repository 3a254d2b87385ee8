* Bench fixture for gayal_front's decks with static pins: the gain code and PD, FC levels.
* Static logic pins at {vdd} levels through 200 ohm, as from a CMOS driver.
.param code=7 pd=0 fc=0
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
VG2 g2s 0 {vdd*b2}
RG2 g2s g2 200
VG1 g1s 0 {vdd*b1}
RG1 g1s g1 200
VG0 g0s 0 {vdd*b0}
RG0 g0s g0 200
VPD pds 0 {vdd*pd}
RPD pds pd 200
VFC fcs 0 {vdd*fc}
RFC fcs fc 200
