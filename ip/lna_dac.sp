* lna_dac: 3-bit binary PMOS current DAC biasing the aux CS M3 through M5.
* IDAC   drain of the reference diode, sunk by the Mn_ref leg of lna_bias (about 190 uA at tt).
* G2..G0 code bits (G0 = LSB), CMOS at VDD levels; PD high = sleep.
* VB3    M5 diode, to M3's gate through RBA in lna_rf.
* A unit is on only when its Gk is high and PD is low; off units have their
* gates parked at VDD. In PD the reference gate is pulled to VDD and VB3 is
* clamped to VSS, so no DC path remains. At code 0 the reference is off too.
.subckt lna_dac IDAC G2 G1 G0 PD VB3 VDD VSS

* --- PMOS reference diode: 16 fingers of 8u/1u (long L for matching) ---
* About 12 uA a finger (Vsg 0.49-0.59 V over corners); LSB = 5 fingers, about
* 60 uA into M5 at tt. M3 sits at VCAS - Vgs4, below M5's Vds, so I(M3)/I(M5)
* is about 11, not 12: 0.62-0.85 mA a step, about 4.7 mA at code 7 at tt.
* Its gate is ref, which reaches IDAC through the code-0 switch Ms below.
XMref IDAC ref VDD VDD sg13_lv_pmos w=128u l=1u ng=16

* --- binary units (5, 10, 20 fingers of the same 8u/1u), drains summed into VB3 ---
* Vsd = VDD - Vgs5 >= 0.43 V at 1.08 V: saturated at ss 85 C and ss -40 C.
XMu0 VB3 gu0 VDD VDD sg13_lv_pmos w=40u l=1u ng=5
XMu1 VB3 gu1 VDD VDD sg13_lv_pmos w=80u l=1u ng=10
XMu2 VB3 gu2 VDD VDD sg13_lv_pmos w=160u l=1u ng=20

* --- PD: local inverter; reference gate pulled to VDD in sleep ---
* Logic: NMOS at l=0.13u (this kit's lowest NMOS leakage), PMOS at l=0.3u
* (4-8x less leakage than 0.13u at ff 85 C); sizes are minimal, static only.
XMpdp pdl PD VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMpdn pdl PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMru ref pdl VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- bit 0: en0 = G0 and not PD = NOR(not G0, PD) ---
XMa0p gb0 G0 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMa0n gb0 G0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb0p xn0 gb0 VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
XMc0p en0 PD xn0 VDD sg13_lv_pmos w=1u l=0.3u ng=1
XMb0n en0 gb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc0n en0 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd0p enb0 en0 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMd0n enb0 en0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* transmission gate from the reference gate (0.5-0.8 V); 4u halves: with 1u
* ones the unit gates (about 0.3 pF for bit 2, estimated) left a tail that
* took VB3 235 ns to settle at ss -40 C after PD (134 ns with 4u). No leakage
* cost: both ends sit at VDD in PD.
XMt0n gu0 en0 ref VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMt0p gu0 enb0 ref VDD sg13_lv_pmos w=4u l=0.13u ng=1
* park at VDD when off
XMk0 gu0 en0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- bit 1 (same cells) ---
XMa1p gb1 G1 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMa1n gb1 G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1p xn1 gb1 VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
XMc1p en1 PD xn1 VDD sg13_lv_pmos w=1u l=0.3u ng=1
XMb1n en1 gb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc1n en1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd1p enb1 en1 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMd1n enb1 en1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMt1n gu1 en1 ref VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMt1p gu1 enb1 ref VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMk1 gu1 en1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- bit 2 (same cells) ---
XMa2p gb2 G2 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMa2n gb2 G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2p xn2 gb2 VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
XMc2p en2 PD xn2 VDD sg13_lv_pmos w=1u l=0.3u ng=1
XMb2n en2 gb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc2n en2 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd2p enb2 en2 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMd2n enb2 en2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMt2n gu2 en2 ref VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMt2p gu2 enb2 ref VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMk2 gu2 en2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- M5: M3's density (5 um fingers); M3 (4 x 12 fingers) / M5 = 12 ---
* Four single-finger devices, drawn interleaved: the kit's mismatch model draws one
* length error per device, so one 5 um finger alone set about 9% sigma on I(M3).
XM5a VB3 VB3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XM5b VB3 VB3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XM5c VB3 VB3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XM5d VB3 VB3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
* VB3 bypass 1.0 pF: RBA's far end at RF; C*Vgs5/I_LSB is about 10 ns at code 1.
XCb3 VB3 VSS cap_cmim w=26u l=26u
* VB3 clamp in PD.
XMcl3 VB3 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* Code-0 clamp: three NMOS in series on the inverted bits hold VB3 at VSS when no unit is on;
* without it VB3 decayed through M5 in weak inversion and the gain crept for over 0.75 us.
XMz2 VB3 gb2 z2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMz1 z2 gb1 z1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMz0 z1 gb0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* --- code 0: reference off ---
* any = G2 or G1 or G0 = NAND(gb2, gb1, gb0); none is its complement. Sizes as the
* bit logic.
XMo0p any gb0 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMo1p any gb1 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMo2p any gb2 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
* gb0 at the top of the stack: at code 1 both stack nodes then sit at VSS. With
* gb2 on top they floated near 0.9 V at code 1, and the model bench's bias-settling
* transient (KLU) stopped at its first step at ss -40 C.
XMo0n any gb0 y0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMo1n y0 gb1 y1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMo2n y1 gb2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMqp none any VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMqn none any VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Ms opens Mref's diode and Mrz lifts ref to VDD, so Mref stops and the Mn_ref leg
* pulls IDAC to VSS with no current (0.23 mW less at tt). Ms sits in the gate path,
* which carries no DC: a switch in series with the reference current (20u halves)
* took 66 mV of the 0.50 V at IDAC at ss -40 C and 1.3% of the code-7 current.
* 4u halves as the bit gates: VB3 settles within 2.3 ns of the old diode after a
* step from code 0 to 7 (schematic, ss -40 C).
XMsn IDAC any ref VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMsp IDAC none ref VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMrz ref any VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends lna_dac
