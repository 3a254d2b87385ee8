* gayal-front power-down bench: the whole circuit asleep (PD high) with CLK running at 32 MHz, at
* code 7 (every DAC bit asked for, so the PD gating is what parks them). The figure is the supply
* current from a transient (an .op can hide a floating node): idd_ua = I(VDD) + I(IREF pin), the
* reference path counted too (second review, case 3). Also printed: each part, with the VDD current
* split into the two RF stacks (the current of the drain coil Ld, which feeds M2 and M4), the sequencer
* and the rest (bias, DAC, PD inverter, FC buffer).
* The sequencer is its routed netlist of kit cells (ip/wake_seq_cells.sp, from the flow) on the same
* supply, so idd_ua counts its leakage and whatever its gated clock draws with CLK running.
.include ../ip/gayal_front.sp
.include ../ip/wake_seq_cells.sp
.include bench_supply.sp
.include bench_tune.sp
.param vdd=1.2
RS p1 0 50
XLG p1 rfin coil l=10.8n q=30
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
VSEQM vdd vseq 0
XSEQ clk rst_n pd fc vseq 0 wake_seq_cells
RL rfout 0 50
VCLK clks 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCLK clks clk 50
VRST rsts 0 {vdd}
RRST rsts rst_n 200
VPD pds 0 {vdd}
RPD pds pd 200
VG2 g2s 0 {vdd}
RG2 g2s g2 200
VG1 g1s 0 {vdd}
RG1 g1s g1 200
VG0 g0s 0 {vdd}
RG0 g0s g0 200
.save v(vdds) i(vddm) i(virefm) i(vseqm) i(l.xdut.xld.l1)
* The average covers 8 whole CLK periods from 0.25 us. Read from 1 to 2 us instead, the figure was
* 0.24% lower at tt, 0.60% lower at ss_cold and 0.17% lower at ff_hot (extracted), so the shorter run
* reads high if anything.
.control
set num_threads=1
tran 1n 0.5u
meas tran i_vdd_avg avg i(vddm) from=0.25u to=0.5u
meas tran i_iref_avg avg i(virefm) from=0.25u to=0.5u
meas tran i_ld_avg avg i(l.xdut.xld.l1) from=0.25u to=0.5u
meas tran i_seq_avg avg i(vseqm) from=0.25u to=0.5u
let i_vdd_ua = i_vdd_avg*1e6
let i_iref_ua = i_iref_avg*1e6
let idd_ua = i_vdd_ua + i_iref_ua
let i_rf_stacks_ua = i_ld_avg*1e6
let i_sequencer_ua = i_seq_avg*1e6
let i_bias_dac_ua = i_vdd_ua - i_rf_stacks_ua - i_sequencer_ua
print i_vdd_ua i_iref_ua i_rf_stacks_ua i_bias_dac_ua i_sequencer_ua idd_ua
.endc
.end
