* lna_tank: switched-capacitor band tuning at the drain node of gayal-front
.subckt lna_tank D TUNE2 TUNE1 TUNE0 VDD VSS PD

* --- binary MIM units, top plate on D ---
* 8.6 um square, 112 fF at tt: seven equal units (1x, 2x, 4x) so the weights follow the count, not
* the MIM's perimeter term. With the off capacitance counted the seven LSBs span about 12% of f0.
* Drawn as a 3 x 3 array about the 1x unit, with two dummies shorted to D.
XC0a D n0 cap_cmim w=8.6u l=8.6u
XC1a D n1 cap_cmim w=8.6u l=8.6u
XC1b D n1 cap_cmim w=8.6u l=8.6u
XC2a D n2 cap_cmim w=8.6u l=8.6u
XC2b D n2 cap_cmim w=8.6u l=8.6u
XC2c D n2 cap_cmim w=8.6u l=8.6u
XC2d D n2 cap_cmim w=8.6u l=8.6u

* --- shunt switches, 52 um of width per unit in 4 um fingers ---
* Ron about 12 ohm a unit at tt, so Q 48 at 2.44 GHz (31 at ss_hot), against Coff/Con of 0.26 to
* 0.31 by bit on the drawn tank; wider raises the off capacitance, narrower lowers Q. Ms2 is drawn
* as two halves of 26 fingers, one under each outer lane of the array.
XMs0 n0 s0 VSS VSS sg13_lv_nmos w=52u l=0.13u ng=13
XMs1 n1 s1 VSS VSS sg13_lv_nmos w=104u l=0.13u ng=26
XMs2 n2 s2 VSS VSS sg13_lv_nmos w=208u l=0.13u ng=52
* Gate resistors, 50 kohm: they keep the drivers' few hundred ohms out of the RF path, where in
* series with Cgd they made a loss near R = X and cut the off-state Q to 14.
XRg0 s0 b0 VSS rppd w=0.5u l=12u b=7
XRg1 s1 b1 VSS rppd w=0.5u l=12u b=7
XRg2 s2 b2 VSS rppd w=0.5u l=12u b=7
* Gate caps, top plates on VSS: they hold the off gates at RF ground against Cgd in a strong burst.
XCg0 VSS s0 cap_cmim w=7u l=7u
XCg1 VSS s1 cap_cmim w=10u l=10u
XCg2 VSS s2 cap_cmim w=14u l=14u

* --- off-node bias ---
* An off node carries about 0.77 of D's swing, so it sits near mid-rail: held at VSS it forwards
* its junction in a strong burst, held at VDD it passes the card's 1.6 V. The divider draws about
* 6 uA awake and PD opens it.
XMdv vtop PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRdt vtop mid VSS rppd w=0.5u l=24.5u b=7
XRdb mid VSS VSS rppd w=0.5u l=24.5u b=7
* Each feed passes only while its bit is off, so an on switch draws nothing from the divider and
* the other nodes keep their level. 200 kohm each keeps the feed's RF loss under 2% of the unit's.
XMp0 mid t0 f0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp1 mid t1 f1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp2 mid t2 f2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRf0 f0 n0 VSS rppd w=0.5u l=49u b=7
XRf1 f1 n1 VSS rppd w=0.5u l=49u b=7
XRf2 f2 n2 VSS rppd w=0.5u l=49u b=7

* --- drivers: TUNEk -> tk (inverted, feed gate) -> bk = NOR(tk, PD), through Rgk to the switch gate sk ---
* Static pins, so the sizes only set edges of a few ns. PMOS at l=0.3u for leakage in PD, as the
* DAC's logic. PD turns every switch off: an on switch's gate tunnelling drew 0.12 uA from VDD at
* ff_hot, TUNE 7 (doc/failures/tank-pd-gate-leakage.md).
XMa0p t0 TUNE0 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMa0n t0 TUNE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb0p b0 PD x0 VDD sg13_lv_pmos w=2u l=0.3u ng=1
XMb0q x0 t0 VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XMb0n b0 t0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMb0d b0 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMa1p t1 TUNE1 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMa1n t1 TUNE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1p b1 PD x1 VDD sg13_lv_pmos w=2u l=0.3u ng=1
XMb1q x1 t1 VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XMb1n b1 t1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMb1d b1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMa2p t2 TUNE2 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMa2n t2 TUNE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2p b2 PD x2 VDD sg13_lv_pmos w=2u l=0.3u ng=1
XMb2q x2 t2 VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XMb2n b2 t2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMb2d b2 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends lna_tank
