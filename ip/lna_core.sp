* lna_core: the drawn core of gayal-front: RF branches, bias, DAC, the PD inverter and the FC buffer.
* Coils stay outside (SRC to Ls, D to Ld); the output match is lna_out.
.include lna_rf.sp
.include lna_bias.sp
.include lna_dac.sp
.subckt lna_core RFIN SRC D VDD VSS IREF PD G2 G1 G0 FC
xrf RFIN SRC D vb1 vb3 vcas fci VDD VSS lna_rf
xbias IREF vb1 vcas PD pdb idac VDD VSS lna_bias
xdac idac G2 G1 G0 PD vb3 VDD VSS lna_dac
* PD inverter and FC buffer: kit cells (the smallest; each drives a few gates).
xinv pdb PD VDD VSS sg13g2_inv_1
xbuf fci FC VDD VSS sg13g2_buf_1
.ends lna_core
