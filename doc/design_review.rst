gayal-front: design review table
================================

Each row is a fault found by a review, with its failing case, its severity, the fix (or the reason
for none) and the bench or run that covers it. R1-R9 come from the review of the plan, S1-S3 from
the review of the first circuit by reading, L1-L5 from the review of the first landed design,
which re-ran the project's decks from a clean clone, and P1-P5 from the review of the signed-off
design, which also ran cases beyond the benches (a strong input among them), M1, M3 and M4 from the
review of the design with its strong-input fix (its M2, the drain-bulk peak, goes with the pads and
ESD), T3 from the review of the band-tuning plan, and V5 from the review of the landed band-tuning
tank (its V1-V4 go with the tank's second pass). Benches are
those of ``signoff/gayal_front.toml``, ``signoff/lna_core.toml``, ``signoff/lna_out.toml`` and
``signoff/lna_tank.toml``; "every corner" means the five corners of
the specification table. Severity is serious where the case fails a binding row, moderate where it
erodes a margin or a figure the datasheet promises.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - serious
     - ff_hot, PD high, CLK running: seven flops clocked in sleep draw about 6 uA against 2 uA, and
       the 75th harmonic of 32 MHz is 2.400 GHz.
     - The sequencer gates its own clock (latch and AND): flops see CLK only from the release of PD
       or RST_N until FC opens.
     - pd bench at every corner with CLK running and the sequencer as its routed netlist of kit
       cells; gated-clock edges in sleep and while active counted by the logic bench (both 0). The
       flow's first clock tree buffered CLK ahead of the gate: 5.8 uA at ff, 1.32 V, 85 C from the
       sequencer alone (a scratch ngspice deck of its routed cells), so the tree is built on the
       gated clock only (0.70 uA in that deck, 0.73 uA in the pd bench of the CI run).
   * - R2
     - serious
     - The aux load taken as part of Cgs: Re(Zin) near 18 ohm and S11 near -5 dB on every code.
     - The aux load is a shunt C_L on g1; the sizes of lna_rf follow the shunt form.
     - sp bench, s11_db on every code at every corner; the model (aux branch as a shunt on g1) and
       its tests.
   * - R3
     - moderate
     - Q_in near 2 with a code-dependent C_L: span 4.1 dB at ss_hot, S11 -9.9 dB at ss_hot code 7.
     - Q_in 1.2-1.5, C_AUX about 350 fF, match centred on the codes.
     - sp bench at every corner: s11_db, gain_span_db; noise bench.
   * - R4
     - serious
     - M3 in moderate inversion: C_L larger than C_T, and 0.6-1.4 uA of stack leakage at ff_hot.
     - M3 near inversion coefficient 4 (240 um at about 4.7 mA).
     - sp gain_step_db at every corner; pd bench prints the RF stacks' leakage.
   * - R5
     - moderate
     - VCAS at VDD: I(M3) 30-40% high against its diode, power 9.5-10 mW.
     - VCAS from a replica stack at M1 and M2 densities; power booked from the operating point.
     - sp power_c7_mw at tt; branch currents per code at every corner.
   * - R6
     - serious
     - A purely reactive output network puts mu at 1 at 0.1 and 10 GHz; a few fF of extracted
       coupling takes it below 1.
     - Damping in lna_out: a resistor in series with C2 and 1 kohm at RFOUT.
     - stab bench at every corner, extracted.
   * - R7
     - serious
     - A 20 ns PD pulse between clock edges, or PD mid-count, runs no count: wake-up exceeds 1 us.
     - PD high or RST_N low sets both synchroniser flops and FC and clears the counter
       asynchronously.
     - wake_pulse bench at every corner, a wake-up after a 12 ns PD pulse while awake, judged at
       the limit of wake_settle (row ``wake_pulse_settle``); tests/cases/wake_seq_cosim.sp under
       pytest; logic bench, 12 ns pulses in both clock phases.
   * - R8
     - moderate
     - IREF's slew and three cycles of synchroniser latency left out of the wake budget; a count
       from one corner's tau opens FC early at another.
     - N_FC from the slowest corner with slew and latency included, one committed value.
     - wake and wake_code1 benches at every corner; the model bench's settling of VB1
       and VB3 sets N_FC (model/n_fc.txt), and the project's row ``nfc_margin`` holds
       (N_FC + 1) clock periods above it at every corner.
   * - R9
     - moderate
     - Logic pins at 1.2 V with VDD at 1.32 V leave PMOS gates 120 mV low, about 20 times their
       off current at ff_hot.
     - Bench logic levels and the bridges follow {vdd}.
     - pd bench at ff_hot.
   * - S1
     - moderate
     - Wake-up judged at code 7 alone; at code 1 VB3 recharges at one LSB.
     - A wake-up at code 1 after a long sleep (the wake_code1 deck), judged at the limit of
       wake_settle.
     - wake_code1 bench at every corner, row ``wake_code1_settle``.
   * - S2
     - moderate
     - A reset pulse while active with CLK stopped leaves FC closed.
     - Interface rule: CLK runs N_FC + 3 cycles after RST_N rises with PD low (rtl/wake_seq.sv,
       README).
     - logic bench, cases ``reset_from_active`` with CLK running, stopped low and stopped high.
   * - S3
     - moderate
     - The power-down figure missed the reference current.
     - idd_ua = I(VDD) + I(IREF pin), the vb1 clamp on the chip side of the PD break.
     - pd bench at every corner.
   * - L1
     - serious
     - M1-M4 on the kit's low-frequency card, with no gate resistance: with ``rfmode=1`` alone,
       nf_c7_db 3.13 dB at tt and 3.73 dB at ff_hot against 1.59 and 1.91 dB.
     - M1-M4 on the RF card, each as four devices with two-sided gate feed (the card's 40 ohm
       offset is once a device): 2.06 dB at tt on the schematic; extracted, where signoff simulates
       each finger as its own device, 1.31-2.01 dB over the five corners.
     - noise bench at every corner, extracted.
   * - L2
     - moderate
     - The match sat at the lower band edge: code 7 S11 -11.9 dB at 2.4835 GHz (tt), -10.4 dB at
       ss_cold.
     - The sp bench prints S11 and S21 at both band edges on every code; the project's row
       ``s11_band`` holds them to -10 dB. Re-centred on the extracted core: C_AUX 348 to 275 fF,
       Lg 11.3 to 10.8 nH; worst band-edge S11 -12.9 dB (ff_hot), -15.6 dB at tt.
     - sp bench at every corner, extracted, row ``s11_band``.
   * - L3
     - moderate
     - A code step 7 to 0 while awake: a 0.5 dB tail over more than 0.75 us as VB3 decays through
       M5.
     - A code-0 clamp holds VB3 at VSS when no unit is on: 0.06-0.15 us to within 0.1 dB
       over the corners, extracted.
     - codestep bench at every corner, row ``code_settle``.
   * - L4
     - moderate
     - mu_min 1.039-1.061 before extraction.
     - 3 um of rsil in series with C2: mu_min 1.104 at tt on the schematic, 1.064-1.096 over
       the corners extracted.
     - stab bench at every corner, extracted.
   * - L5
     - moderate
     - I(M3) at code 7 with about 9% sigma from single-device references.
     - Mn_ref, its cascode and M5 as four single-finger devices interleaved with Mb1, with dummies
       (the kit gives each device its own length error); DAC scaled four times. Extracted, 40
       samples at ss_hot: 5.7% sigma of the aux current, 40 of 40 meet S11 and gain.
     - mismatch rows mc_yield and mc_monotonic at ss_hot, extracted.
   * - P1
     - serious
     - A -10 dBm burst at 2.45 GHz beside a -40 dBm wanted tone, code 7, tt, extracted: D swings
       0.12-2.36 V and the cascodes see Vds up to 1.64 V (M2) and 1.75 V (M4) against the sg13_lv
       card's VDS_MAX of 1.6 V.
     - A diode-connected NMOS clamp from D to VDD (240 um in four devices, drawn in lna_rf) limits
       the swing above VDD. Its gate puts about 0.17 pF on D, so Ld went from 4.39 to 3.6 nH to
       recentre the drain, for 0.4 dB of gain at code 7 (16.52 dB at tt, sp, extracted). The peak
       Vds is then 1.355 V at tt and 1.48 V at ff_cold (strong bench, the CI run of 35c87f8).
       Thick-oxide cascodes were studied and rejected (doc/failures).
     - strong and strong_code0 benches at every corner, rows ``strong_vds``, ``strong_vgs``,
       ``strong_vgd`` and ``strong_recovery`` for each code; ``make absmax`` for the datasheet's
       largest safe input. The drain-bulk peak is printed beside the card's VDB_MAX (a stretch row,
       below).
   * - P2
     - moderate
     - The two layout-rule rows of signoff/lna_core.toml could not run there (an analog command
       bench must read a netlist) and stood as pending 'tool:' rows.
     - The rule bench is a ``no_corners`` command bench of the models configuration and measures
       both drawn blocks.
     - rows ``lub`` and ``wide_space`` in signoff/gayal_front.toml.
   * - P3
     - moderate
     - lna_out had no layout, so every analog row was met with the output match on its schematic.
     - lna_out drawn (layout/lna_out.py) with its own configuration, DRC, LVS and a loss row; the
       match did not move when extracted (S11 -15.63 dB and code-7 gain 16.91 dB at tt before the
       clamp, against -15.6 and 16.9 dB on the schematic).
     - signoff/lna_out.toml (row ``loss``); every bench of signoff/gayal_front.toml with lna_out
       extracted.
   * - P4
     - moderate
     - The extracted NF (1.30-2.01 dB) reads below the schematic (1.67-2.63 dB): each RF finger is
       simulated as its own device, which divides the card's 40 ohm per-device gate resistance by
       the finger count, and capacitance-only extraction adds none for the drawn gate feed.
     - The datasheet and the README give the larger of the two as the guaranteed NF at each corner.
     - ``make nf-schematic`` (noise bench, schematic, every corner) beside the noise bench of the
       whole run.
   * - P5
     - minor
     - The DAC's reference leg (about 190 uA) ran at code 0, where no unit draws on it: 0.23 mW of
       code 0's 2.0 mW at tt.
     - A transmission gate Ms, driven by a NAND of the inverted bits, closes the reference's diode
       only on codes 1-7, and Mrz lifts the reference gate to VDD at code 0, so Mref and the
       Mn_ref leg carry no current. Ms sits in the gate path and carries no DC: a switch in series
       with the reference current took 66 mV of the leg's 0.50 V at ss_cold. Code 0 draws 1.77 mW
       at tt (sp, extracted), 0.23 mW less.
     - sp bench power per code; rows ``code_settle`` (the 0 to 7 step), ``wake_settle`` and
       ``wake_code1_settle``.
   * - M1
     - moderate
     - The sequencer's count was set from a transient's settling time copied into the model, so the
       model had no settling equation of its own. A first equation, C*Vb1/IREF + 5 tau, described
       VB1 alone and missed the transient by 17-31% at tt, ss_cold and ff_cold.
     - The model computes t_settle as the later of two paths from block runs at the corner: VB1's
       slew and its tail, counted as tau*ln(error/2 mV) from the error left when the slew ends; and
       the aux path, VCAS charged by the replica, VB3 lifted by one LSB and g1's recovery from that
       step through C_AUX. N_FC and nfc_margin come from it; the transient stays as its check, within
       15% (doc/failures/model-settling.md).
     - model bench at every corner: rows ``model_settle`` (model against transient) and
       ``nfc_margin``; model/n_fc.txt from ``make nfc``.
   * - M3
     - moderate
     - dac_unit_half moved the model's S21 per code, but only the transistor row gain_step caught it:
       no run in CI showed a figure of the model move.
     - A project row on the model's least gain step, and a second planted fault on the same patch.
     - row ``model_gain_step`` (at least 0.2 dB, every corner); faults dac_unit_half (spec:gain_step)
       and dac_unit_half_model (spec:model_gain_step).
   * - M4
     - minor
     - PD and FC driven straight from ideal sources in the strong and code-step benches, and two code
       pins in the model's settling run.
     - Every such pin through 200 ohm with real edges, as benches/bench_pins.sp does.
     - bench_strong.sp, codestep.sp and model/blocks.py's settling run, read.
   * - T3
     - serious
     - An off switch node of the tank carries at least 0.75 of D's swing. Held at VSS it forwards its
       junction by about 0.7 V in a -10 dBm burst; held at VDD it passes the card's 1.6 V.
     - Each off node is held near mid-rail through 200 kohm of rppd from a divider that PD opens,
       each feed passing only while its bit is off. A first cut still walked its nodes down to
       -0.47 V at ff_hot, TUNE 0: with 50 kohm gate resistors an off gate rode on Cgd and the switch
       conducted near each peak. A MIM from each gate to VSS holds the gates still
       (doc/failures/tank-gate-bounce.md).
     - strong, strong_code0 and strong_tune0 benches at every corner: rows on the lowest switch-node
       voltage (at least -0.3 V) and on the peak Vds, Vgs and Vgd of the switches, drivers, feeds and
       divider beside the RF devices.
   * - V5
     - serious
     - CI's cost. A clean clone of dc9d85d ran ``.ci/run`` in 300 CPU-minutes; pinned to two cores
       (``taskset -c 0,1``, which signoff follows) it had not finished gayal_front's corner runs
       after 120 minutes, CI's limit, so nothing would land on a two-core machine. The records ran
       far past what their rows read (codestep 1.5 us for a 0.15 us settling, the strong decks to
       200 ns for a 2 ns recovery), the sp deck solved three operating points a code, and the clamp
       fault reran strong_tune0 at five corners because its slip showed only at ff_cold.
     - Cost cut with no row, corner, sample or fault eased: codestep windows of 0.35 us with the tone
       from 5 ns before the first step, strong records to 80 ns with the burst 20 ns earlier at the
       same phase, wake windows of 0.4 us, one sweep a code in the sp deck and the model's macro run
       with the operating point kept from it and the sp deck's code pins set without re-reading the
       netlist, shorter pd and iip3 records, KLU in tune and stab, and a DC clamp bench with a row
       clamp_current (at least 5 mA at 0.8 V above VDD) that the clamp fault now fails; fault builds
       remake only lna_core. Every judged figure moved by at most 1.6 ns, 0.013 dB and 1.3 mV, and the
       sleep current by 0.6% upward, at tt and the slowest corner of each deck changed
       (doc/failures/two-core-run-time.md).
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 7514021 with an empty HOME:
       SIGNOFF PASS on every configuration, 65.3 minutes and 126.2 CPU-minutes (2026-12-25); row
       ``clamp_current`` at every corner, fault clamp_gate_vdd (spec:clamp_current).
