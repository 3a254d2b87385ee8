# gayal-front: review table

For each finding of the design review of the plan (R1-R9), and for each case of the second review
(S1-S3, from the review of the plan by reading; numbered as filed), the bench, test or run that
shows it handled, or the pending row that says why not yet. Benches are those of
`signoff/gayal_front.toml`; "every corner" means the five locked corners of the specification
table. Every figure so far is from the schematic (estimated wire loads); nothing is drawn yet.

| id | case, in short | handled by | state |
|---|---|---|---|
| R1 | Flops clocked in sleep draw about 6 uA at ff_hot; the 75th harmonic of 32 MHz is 2.4 GHz. | rtl/wake_seq.sv gates its own clock (latch-and-AND): flops see CLK only from the release of PD or RST_N until FC opens. The pd bench runs at every corner with CLK running and prints idd_ua with the IREF pin current. | Gated clock built. The pd figure leaves out the sequencer's own current (pending row `pd_logic`) until its synthesised netlist is in the deck; the count of gated edges in sleep waits for the logic bench (pending `logic`). |
| R2 | The aux load is a shunt C_L on g1, not part of Cgs. | sp bench: s11_db on every code at every corner; the sizes of ip/lna_rf.sp follow the shunt form. The model's tests wait for the model. | sp met at every corner (schematic); model pending (`model`). |
| R3 | Q_in about 2 gives too much code dependence of S11 and span. | sp bench at every corner: s11_db x8 and gain_span_db; noise bench nf_c7_db at every corner. C_AUX 348 fF, C0 chosen so S11 at codes 0 and 7 are equal at tt. | Met at every corner (schematic). |
| R4 | An oversized M3 makes C_L exceed C_T and leaks in PD. | M3 240 um (gm/Id about 11 at code 7); sp gain_step_db at every corner; pd bench at every corner, printing the RF stacks' leakage (the drain coil's current) apart from the bias, DAC and logic cells. | Met at every corner (schematic). |
| R5 | VCAS = VDD moves the branch currents and the power. | VCAS from a replica stack (ip/lna_bias.sp); sp prints i_vdd_cK_ma and p_cK_mw per code at every corner; power_c7_mw at tt. | Met (schematic). |
| R6 | mu at the band edges sits at 1 with a purely reactive output network. | lna_out: about 1.3 ohm rsil in series with C2 and 1 kohm rppd at RFOUT; stab bench at every corner prints mu_min for codes 0 and 7 with K and abs(Delta) at 0.1 and 10 GHz. | Met at every corner on the schematic; the extracted run waits for the layout (pending `layout`). |
| R7 | A short PD pulse, PD mid-count or PD near RST_N left FC open and wake-up slow. | rtl/wake_seq.sv: PD high or RST_N low sets both synchroniser flops and FC and clears the counter asynchronously. The wake bench's second wake-up follows a 12 ns PD pulse that holds no rising CLK edge. tests/cases/wake_seq_cosim.sp shows a 20 ns pulse and a reset mid-count in d_cosim. | Wake bench at every corner; the logic bench's two-phase pulse and mid-count cases wait for it (pending `logic`). |
| R8 | Slew before settling and the synchroniser latency were left out of the wake budget. | N_FC = 6 from ceil((C*Vb1/IREF + 5*tau)/T_CLK) written beside it in the RTL; wake bench settle_us at every corner. The model's margin figure waits for the model. | Wake bench at every corner; model pending (`model`). |
| R9 | Logic pins at a fixed 1.2 V leave PMOS gates below the rail at 1.32 V. | Every bench drives PD, G2..G0, CLK, RST_N at {vdd}; the bridges' thresholds and FC's high level follow {vdd} (ip/gayal_front_ms.sp); pd bench at ff_hot. | Met (schematic). |
| S1 | Wake-up judged only at code 7; at code 1 VB3 recharges at one LSB. | The wake bench's third wake-up is at code 1 (the code moves during the sleep before it) and prints settle_us (judged) and settle_c1_us, gain_c1_db; VB3's slew at one LSB is in the wake-up budget of lna_dac (1 pF, about 15 uA a unit step at the DAC). | Wake bench at every corner. |
| S2 | A reset pulse while active with CLK stopped leaves FC closed. | The interface rule is stated in rtl/wake_seq.sv and the README: after RST_N rises with PD low, CLK must run for at least N_FC + 3 cycles (a reset is treated as sleep). | The test of a reset pulse from the active state waits for the logic bench (pending `reset_from_active`). |
| S3 | The PD figure could miss the whole reference current. | pd bench: idd_ua = I(VDD) + I(IREF pin), with both parts printed; the vb1 clamp sits on the chip side of the PD break (ip/lna_bias.sp). | pd at every corner. |
