* lna_rf: the two RF branches of gayal-front.
* Main branch: C0 - g1 - M1 (inductively degenerated through SRC, Ls outside) - M2 cascode - D.
* Aux branch: g1 - C_AUX - g3 - M3 (grounded source) - M4 cascode - D.
* The match is Re(Zin) = wT1*Ls*(Cm/C_T)^2 with Cm = Cgs1 + Cex and the aux load a shunt
* C_L = C_AUX*C3/(C_AUX + C3) on g1. Sizes were first set by hand from those relations, then tuned
* by .sp runs, last on the extracted core over both band edges and the five corners (doc/failures).
* Ports: RFIN (after the off-chip Lg), SRC (to Ls), D (to Ld and lna_out), VB1 and VB3 (DC bias from
* lna_bias and lna_dac), VCAS (cascode gates), FC (high = fast-charge switch across RB closed).
.subckt lna_rf RFIN SRC D VB1 VB3 VCAS FC VDD VSS
* C0: DC block from the pad; 2.4 pF (40 um square MIM) is large against C_T (about 0.5 pF), so it
* only trims the input resonance with Lg, which centres the match in the band. Its bottom plate is
* on g1 and adds about 35 fF there to the substrate (extracted).
XC0 RFIN g1 cap_cmim w=40u l=40u
* Cex: 79 fF gate-source extension, raises Cm so that Q_in = 1/(2*Rs*w0*C_T) stays near 1.3.
XCex g1 SRC cap_cmim w=7.25u l=7.25u
* M1: main CS, 28 fingers of 5 um at 1.4 mA (gm/Id 13), four devices for the RF card's rgo a device.
XM1a d1 g1 SRC VSS sg13_lv_nmos w=35u l=0.13u ng=7 rfmode=1
XM1b d1 g1 SRC VSS sg13_lv_nmos w=35u l=0.13u ng=7 rfmode=1
XM1c d1 g1 SRC VSS sg13_lv_nmos w=35u l=0.13u ng=7 rfmode=1
XM1d d1 g1 SRC VSS sg13_lv_nmos w=35u l=0.13u ng=7 rfmode=1
* M2: cascode at M1's density, so the VCAS replica (lna_bias) puts M1's drain near its diode's Vds.
XM2a D VCAS d1 VSS sg13_lv_nmos w=35u l=0.13u ng=7 rfmode=1
XM2b D VCAS d1 VSS sg13_lv_nmos w=35u l=0.13u ng=7 rfmode=1
XM2c D VCAS d1 VSS sg13_lv_nmos w=35u l=0.13u ng=7 rfmode=1
XM2d D VCAS d1 VSS sg13_lv_nmos w=35u l=0.13u ng=7 rfmode=1
* C_AUX: about 275 fF, small against C3 at code 7, so the code moves C_L and the match little.
XCaux g1 g3 cap_cmim w=13.5u l=13.5u
* M3: aux common source, 48 fingers of 5 um in four devices; 4.5-4.8 mA at code 7 puts it near
* inversion coefficient 4 (gm/Id about 11, fT3 near 20 GHz); mirrors M5 in lna_dac through RBA.
XM3a d3 g3 VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
XM3b d3 g3 VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
XM3c d3 g3 VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
XM3d d3 g3 VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
* M4: cascode of M3 at M3's density (same replica argument).
XM4a D VCAS d3 VSS sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
XM4b D VCAS d3 VSS sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
XM4c D VCAS d3 VSS sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
XM4d D VCAS d3 VSS sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
* MCL: D clamp, diode-connected to VDD. It conducts only when D rises about 0.7 V above VDD (Vth with
* VDD on its source), so a -10 dBm input leaves M2 and M4 inside the card's 1.6 V Vds; four devices
* of M3's finger style. At -40 dBm D swings 50 mV and the clamp is off.
XMCLa D D VDD VSS sg13_lv_nmos w=60u l=0.13u ng=12
XMCLb D D VDD VSS sg13_lv_nmos w=60u l=0.13u ng=12
XMCLc D D VDD VSS sg13_lv_nmos w=60u l=0.13u ng=12
XMCLd D D VDD VSS sg13_lv_nmos w=60u l=0.13u ng=12
* RB: 10 kohm rppd from the bypassed VB1 to g1; large against the input tank so its noise and
* its load on g1 stay small; with about 4 pF on g1 it is the slow part of wake-up, hence FC.
XRB VB1 g1 VSS rppd w=0.5u l=19u
* RBA: 10 kohm rppd from the bypassed VB3 to g3, isolating the DAC from the RF gate.
XRBA VB3 g3 VSS rppd w=0.5u l=19u
* FC switch across RB: a transmission gate (conducts from 0 V to Vb1 at 1.08 V, ss, cold);
* 2 um NMOS and 2 um PMOS keep the load on g1 to a few fF.
XSN VB1 FC g1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSP VB1 fcb g1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Inverter for the PMOS side of the switch (minimum sizes).
XIN fcb FC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP fcb FC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends lna_rf
