* gayal_front_ms: mixed-signal top of gayal-front.
* The analog macro gayal_front with its wake-up sequencer rtl/wake_seq.sv
* run by Icarus Verilog inside ngspice (XSPICE d_cosim, library ivlng).
* Build first:  iverilog -g2012 -o build/wake_seq.vvp rtl/wake_seq.sv
* Needs the global parameter vdd (the corner's supply): the bridge
* thresholds and FC's high level follow it (review R9). No default is
* given here on purpose: a subcircuit default would hide the corner's vdd.
* Bridge and d_cosim timing comes from the kit Liberty at typ, 1.20 V
* (sg13g2_stdcell_typ_1p20V_25C.lib), not XSPICE's 1 ns defaults.

.subckt gayal_front_ms RFIN RFOUT VDD VSS IREF PD G2 G1 G0 TUNE2 TUNE1 TUNE0 CLK RST_N

* Analog macro; FC high closes the fast-charge switch across RB.
xfront RFIN RFOUT VDD VSS IREF PD G2 G1 G0 TUNE2 TUNE1 TUNE0 FC gayal_front

* Logic inputs, sensed against VSS. in_low = in_high = vdd/2: one threshold
* that follows the supply, so no pin ever reads X between the levels
* (a 0-X-1 clock would give Verilog two rising edges). 60 ps: an input
* buffer (sg13g2_buf_1 A->X, 0.05-0.08 ns).
.model wake_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=60p fall_delay=60p)
ains [%vd(CLK VSS) %vd(RST_N VSS) %vd(PD VSS)] [d_clk d_rst_n d_pd] wake_in

* Sequencer: one input vector in the module's port order (clk rst_n pd),
* one output vector (fc). ngspice lowercases the sim_args path, so the
* project root must hold no capitals. delay 300 ps: clock-gate AND
* (sg13g2_and2_1, about 0.07 ns), flop CLK->Q (sg13g2_dfrbpq_1, 0.19-0.25 ns)
* and the inverter after it; the asynchronous set path (OR, then
* set->Q) is about the same.
.model wake_seq_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/wake_seq.vvp"] delay=300p)
aseq [d_clk d_rst_n d_pd] [d_fc] wake_seq_cosim

* FC to the macro through the routed sequencer's own output cell, output5
* (sg13g2_buf_1 in ip/wake_seq_cells.sp), so the core sees the real driver.
* The bridge stands for the inverter _21_ before it (sg13g2_inv_1, about
* 8 fF of load): 0 V or vdd against VSS with 50 ps edges (0.03-0.05 ns).
* out_undef at vdd/2: an unknown fc shows as mid-rail and cannot pass for
* either state. d_cosim starts its output at 0 in the operating point; the
* sequencer sets fc 1 within a nanosecond when it starts in sleep or reset.
.model fc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
afc [d_fc] [%vd(fc_drive VSS)] fc_out
xoutput FC fc_drive VDD VSS sg13g2_buf_1

.ends gayal_front_ms
