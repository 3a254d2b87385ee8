* lna_bias: reference mirror, VCAS replica and DAC reference leg of gayal-front.
* IREF  50 uA sourced by the bench into this pin (PMOS mirror on its own supply).
* VB1   bias of the main CS M1 (reached through RB in lna_rf); M1/Mb1 = 28.
* VCAS  cascode gate of M2 and M4: Vgs1 + Vgs2 of a replica at M1/M2 density.
* PD    high = sleep; PDB its complement (kit inverter in the parent).
* IDAC  reference current sunk from the DAC's PMOS reference diode.
* Bias + replica + DAC reference draw about 360 uA with the 50 uA of IREF at tt
* (lna_dac adds about 60 uA a code step). In PD: IREF path open, VB1 and VCAS at VSS,
* replica feed off; no DC path remains. Nothing here is self-biased: every
* current derives from IREF, so there is no start-up state to resolve.
.subckt lna_bias IREF VB1 VCAS PD PDB IDAC VDD VSS

* --- PD break of the IREF path: transmission gate, pin -> Mb1 ---
* The pin sits near Vgs(Mb1) = 0.44-0.61 V, so the NMOS half is nearly off
* at ss (Vgs = 1.08 - 0.61 V); the PMOS half carries the current there. Its
* n-well is tied to the pin (own well, no body effect): drop <= 80 mV at ss,
* 10 um keeps the off leakage from the pin ~40 nA at ff 85 C.
XMtp IREF PD VB1 IREF sg13_lv_pmos w=10u l=0.13u ng=1
XMtn IREF PDB VB1 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* --- reference diode, M1's finger style: M1 (w=140u ng=28) / Mb1 = 28 -> 1.4 mA ---
XMb1 VB1 VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
* CN, 2.0 pF: filters RB's far end at RF (33 ohm at 2.4 GHz against 10 kohm);
* wake-up slew CN*Vb1/IREF ~ 25 ns (more while FC puts g1's load on VB1).
XCN VB1 VSS cap_cmim w=36.5u l=36.5u
* vb1 clamp in PD, chip side of the break; sinks the break's off leakage.
XMcl1 VB1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* --- VCAS replica ---
* Mrn: a 2 um copy of Mb1 (2/5 of its current: 19 uA at tt, 14-24 uA over
* corners as its drain sits at VDD - Vsg(Mrp)) into the PMOS diode Mrp.
XMrn nrp VB1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* Mrp/Mrm: wide, near weak inversion, so that Mrm still feeds the stack from
* about 0.13 V of Vsd at tt; at ss two Vgs exceed VDD and Mrm goes into triode:
* VCAS = min(VDD - ~50 mV, Vgs1 + Vgs2).
XMrp nrp nrp VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
* Mrm: 1:6 mirror, about 100 uA into the stack at tt; it also slews the 8 pF of
* VCAS at wake-up (8 pF * 1.07 V / 100 uA = 86 ns), which is why it is not smaller.
XMrm VCAS nrp VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12
* Stack at M1/M2 density: 100 uA in 3 fingers of 4 um is 8 uA/um against M1's
* 10 uA/um; the narrow fingers' higher Vgs makes up the difference, so M1's drain
* sits near VB1 at tt. Ms1 gives Vgs1 at nx, Ms2 (body at VSS, like M2) adds
* Vgs2: VCAS = Vgs1 + Vgs2.
XMs2 VCAS VCAS nx VSS sg13_lv_nmos w=12u l=0.13u ng=3
XMs1 nx nx VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3
* PD: Mpd lifts the PMOS gate to VDD (feed off), Mcl2 grounds VCAS.
XMpd nrp PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMcl2 VCAS PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* RF ground for the cascode gates, 8.0 pF (8 ohm at 2.4 GHz): with 2 pF the
* cascode gates (about 0.5 pF of Cgs2 + Cgs4) coupled the branches and S11 at
* code 7 rose from -14.7 to -11.9 dB (sp, tt; doc/failures). Its charge time from
* the replica current sets the wake-up of VCAS, hence of I(M1) and VB3.
XCc VCAS VSS cap_cmim w=73u l=73u

* --- DAC reference leg: four fingers of M1's style at VB1 -> about 190 uA from IDAC ---
* Cascoded by M2-style fingers at VCAS, so Mnref's drain sits where M1's does
* and the DAC reference tracks I(M1)/7 over VDD (uncascoded, its drain at
* VDD - Vsg(Mref) gave +31% at ff 85 C). Four single-finger devices drawn
* interleaved with Mb1: the kit's mismatch model gives each device its own
* length error, which dominates at l=0.13u.
* At code 0 lna_dac opens its reference diode, so the leg pulls IDAC to VSS and
* draws nothing.
XMnrefa nref VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMnrefb nref VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMnrefc nref VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMnrefd nref VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMnrca IDAC VCAS nref VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMnrcb IDAC VCAS nref VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMnrcc IDAC VCAS nref VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMnrcd IDAC VCAS nref VSS sg13_lv_nmos w=5u l=0.13u ng=1
.ends lna_bias
