# Bias block and DAC: what the first cut changed

Found while the bias block and the DAC were designed (block decks in plain ngspice at all five
corners, with M1 to M4 as a stand-in load):

1. DAC reference ran 31% high at ff_hot: Mn_ref's drain sat at VDD - Vsg of the PMOS diode
   (up to 0.83 V against VB1 = 0.44 V). Fix: an M2-style cascode on VCAS, so its drain sits where
   M1's does and the reference tracks I(M1)/28.
2. PD break dropped 170-186 mV at the ss corners (PMOS 4 um, body at VDD, subthreshold). Fix:
   10 um PMOS with its n-well tied to the IREF pin: 73-76 mV, 37 nA off leakage at ff_hot.
3. VB3 settled slowly (235 ns at ss_cold, code 7) through 1 um DAC switches. Fix: 4 um switches
   (134 ns); no leakage cost, both ends sit at VDD in PD.
4. M3/M5 came out about 44.5, not 48, because M3's drain sits at VCAS - Vgs4. Fix: DAC unit to
   reference ratio 5/16, giving 4.74 mA at code 7 at tt.
5. The replica mirror's first sizes (4 um / 8 um at l = 0.5 um) ran in triode at tt: VCAS 1.046 V,
   I(M1) 1.353 mA. Fix: wider, near weak inversion (then 1.071 V, 1.394 mA).
6. Logic NMOS leak more with longer L in this kit (1.9 nA at 0.13 um to 13 nA at 0.5 um, ff_hot,
   per um): the logic NMOS stay at 0.13 um; the logic PMOS use 0.3 um.
