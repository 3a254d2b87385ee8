gayal-front: 2.4 GHz power-scalable LNA macro
=============================================

gayal-front is the low-noise amplifier of an IoT receiver for the 2.400-2.4835 GHz band, in IHP
SG13G2 with its 1.2 V MOS. It holds the input match below -10 dB on all eight gain codes while its
supply current, and with it the gain, scales from about 1.8 mW at code 0 to about 8 mW at code 7. An
inductively degenerated cascode sets the match at one fixed bias. An auxiliary grounded-source
cascode, fed from the same gate through a small coupling capacitor, adds transconductance in steps
set by a 3-bit current DAC. Between packets the macro sleeps at about a microampere at worst and
wakes in a quarter of a microsecond, with a small sequencer that fast-charges the bias. A
switched-capacitor tank at the drain moves the gain peak in eight steps over about 12% of 2.44 GHz,
so one TUNE code centres it in the band at any corner.

Every figure in this datasheet comes from one whole `signoff run signoff/gayal_front.toml`, whose
date and label head the generated tables, and from two make targets run on the same netlists after it
(`make nf-schematic` and `make absmax`). The one exception is the gate coil's tolerance in the pin
table, which comes from S-parameter runs with Lg scaled. The core and lna_out are simulated as extracted from their
layouts (capacitance only), lna_tank too, and the coils as lumped L-R models with their Q at 2.4 GHz. Figures
marked "model" come from the Python model (model/), whose parameters come from block simulations of
the same extracted core at the same corner.

.. image:: lna_core_layout.png
   :alt: layout of lna_core, 353.5 x 140 um

.. image:: lna_out_layout.png
   :alt: layout of lna_out, 58 x 36 um

.. image:: lna_tank_layout.png
   :alt: layout of lna_tank

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 50

   * - pin
     - type
     - function
   * - RFIN
     - RF input
     - from a 50 ohm port through the off-chip gate coil Lg (10.8 nH ±2%, Q 30 or better); DC-blocked
       inside the macro. A coil 5% low fails the S11 limit at the fast, hot corner on code 0
       (S-parameter runs of the extracted macro at TUNE 4 with Lg scaled, apart from the signoff run,
       which holds Lg at 10.8 nH).
   * - RFOUT
     - RF output
     - into 50 ohm, DC-blocked inside the macro
   * - VDD, VSS
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - IREF
     - bias input
     - 50 uA sourced into the pin from a PMOS mirror on the VDD level; the macro opens this path
       in sleep
   * - PD
     - logic input
     - high: sleep
   * - G2, G1, G0
     - logic input
     - gain code, G0 the LSB; static CMOS levels
   * - TUNE2, TUNE1, TUNE0
     - logic input
     - band-tuning code, TUNE0 the LSB; higher codes add capacitance at the drain and lower the
       gain peak; static CMOS levels
   * - CLK
     - logic input
     - 32 MHz; needed only while waking (below)
   * - RST_N
     - logic input
     - low: reset, treated as sleep

Logic inputs are CMOS at the supply's own levels; a 1.2 V driver on a 1.32 V supply leaves the PMOS
gates 120 mV low and is not supported. The source (Ls, 2.05 nH) and drain (Ld, 2.28 nH) coils are
on-chip, outside the drawn core, and belong to the macro.

Interface timing
----------------

With PD high the bias path is open, the bias nodes and cascode gates are clamped to VSS, and every
DAC unit is parked. When PD falls (or RST_N rises with PD low), the release passes two synchronizer
flops, the fast-charge switch across the 10 kohm gate-bias resistor stays closed for N_FC = 6 more
cycles, and it opens on the eighth rising CLK edge after the release, 219 to 250 ns later. CLK must
therefore run for at least N_FC + 3 = 9 cycles after the release. Once the switch is open the
sequencer gates its own clock off, so CLK may keep running or stop. A PD or RST_N pulse of any
length, even shorter than a clock period, runs a full count again.

N_FC is set from the model (model/n_fc.txt, written by `make nfc`): the bias of the extracted core
settles within 2 mV in 196 ns at ss_cold, the slowest corner, and the switch opens no earlier than 7
clock periods (219 ns) after the release. The model bench of the whole run reads the same settling
at every corner (the N_FC margin in the corner table).

The gain code can be changed while the macro is awake. The gain then settles to within 0.1 dB in
less than 0.5 us (corner table below).

Performance
-----------

The per-code table gives S11 and S21 at 2.4 GHz from the transistors' sp run, the model's S21 beside
them, NF from ngspice .noise with the source at 290 K, IIP3 from the model by derivative
superposition (in parentheses at code 7, the two-tone transistor run at 2.40 and 2.42 GHz), the
supply power VDD times the VDD and IREF currents, and the figure of merit of equation (7) of "A
Digitally Reconfigurable Low-Noise Amplifier with Robust Input Impedance for Machine Learning-Based
Receiver Optimizations" (Section III), with the model's IIP3.

.. include:: datasheet/tables.rst

.. image:: datasheet/s_parameters.png
   :alt: S21 and S11 against frequency for every gain code

.. image:: datasheet/nf_iip3.png
   :alt: NF and IIP3 against gain code

The guaranteed NF is the larger of the extracted and the schematic figure at each corner, because
signoff simulates each extracted RF finger as its own device, which divides the RF card's 40 ohm gate
resistance a device by the finger count, and capacitance-only extraction adds none for the drawn
gate feed, so the extracted NF reads low.

The model's S21 stays within a few tenths of a dB of the transistors on every code (the corner
table gives the worst code at each corner). Its NF reads 0.2 to 0.5 dB above .noise, because it takes
the losses of Lg and Ls and the whole gate resistance of M1 as if they were in series with the source,
and it leaves out the correlation of the induced gate noise. Its IIP3 is a weakly nonlinear estimate.
It sums the third-order terms of M1 and M3 at the gate and leaves out the second-order interaction
through the source degeneration, so it reads about 1 dB below the two-tone transistor run at code 7.
Every code stays above the stretch target of -12 dBm in the model (`make iip3` prints the sweep).

Band tuning
-----------

The tank at the drain adds seven equal MIM units in binary groups (1x, 2x and 4x) through NMOS
switches, so the TUNE code lowers the drain resonance, and with it the gain peak, in eight steps.
TUNE 4 puts the peak at 2.44 GHz at tt and is the code at which every other figure of this
datasheet is taken. Process and temperature move the peak by about 3%, so at the slow corners TUNE 3
and at the fast corners TUNE 6 comes nearest to 2.44 GHz, and it then gives as much gain there as
TUNE 4 or more. The table gives the peak at code 7 for every TUNE code and corner, from the tune
bench (S21 from 2.0 to 2.9 GHz, the peak found by a parabola through the highest three points).

.. include:: datasheet/tuning.rst

.. image:: datasheet/tuning.png
   :alt: S21 at code 7 against frequency for every TUNE code, tt

An off switch node carries about 0.8 of D's swing. It is held near mid-rail through 200 kohm, so a
strong burst neither forwards its junction nor takes the switch past 1.6 V, and a MIM at each switch
gate keeps an off gate still at RF. In sleep the switches are turned off and the tank draws about
10 nA at ff_hot (signoff/lna_tank.toml).

Strong input
------------

A diode-connected clamp from D to VDD keeps the cascodes inside the sg13_lv card's safe area when a
strong signal reaches the input. The corner table gives, for a -10 dBm burst at 2.45 GHz beside a
-40 dBm wanted tone at 2.40 GHz (the strong benches, codes 7 and 0 at TUNE 4 and code 7 at TUNE 0),
the peak Vds, Vgs and Vgd over M1 to M4, the fast-charge switch, the clamp (whose Vds and Vgs are
both |D - VDD|) and the tank's switches, drivers and feeds against the card's 1.6 V, the lowest
voltage of the tank's switch nodes, and the time after the burst until the wanted tone is back within 1 dB of its gain
before it. The clamp conducts once D rises about
0.7 V above VDD, so it is off for wanted signals and compresses only strong ones. Held 0.8 V above
VDD with the core asleep (the clamp bench, DC), D takes 8.2 mA through the clamp at ss_cold, 11.8 mA
at ss_hot, 13.9 mA at tt, 15.8 mA at ff_cold and 21.1 mA at ff_hot, against the row clamp_current's
5 mA (extracted core; the two-core CI run of commit 7514021).

The peak drain-bulk voltage is printed beside the card's VDB_MAX of 1.6 V and not judged. That
figure is the threshold of the models' safe-operating-area check, which the kit also puts on its
thick-oxide card, whose drain sits at 3 V in normal use. The kit's n+ to substrate diode model
breaks down at 11.6 V.

The absolute-maximum table below comes from `make absmax`: the strong bench at the code and corner
of the whole run that come nearest to a limit, over rising burst levels. The largest RF input at
which every device stays inside its limits is the absolute maximum RF input of the macro. The nearest
case is now the burst at code 7 with TUNE 0 at ff_cold (1.563 V of Vds at -10 dBm). In the sweep
below, ngspice stopped with 'timestep too small' during the burst from -7 dBm up (trap integration
at reltol 1e-3, the strong benches' setting), so those levels are not shown safe and the absolute
maximum is the last level that ran inside the limits, -10 dBm.

.. include:: datasheet/absmax.rst

Wake-up
-------

.. image:: datasheet/wake.png
   :alt: output tone envelope after the release of PD

The plot shows the output tone at code 7 after a long sleep and again after a 12 ns PD pulse, with
the sequencer in the loop (tt, extracted, the wake and wake_pulse benches). The corner table gives
the figure for this wake-up, for the wake-up after a 12 ns PD pulse, and for a wake-up at code 1, where
the aux bias recharges at one LSB.

Power-down
----------

In sleep the macro draws about 1.1 uA from VDD and the IREF pin together at fast, 1.32 V, 85 C, and
under 0.5 uA at the other corners (corner table). The figure includes the sequencer as its routed
netlist of kit cells with CLK running at 32 MHz. The sequencer takes most of it: about 0.3 uA of
clock power at every corner, because CLK still toggles the clock gate's latch and AND gate, and at
85 C its leakage on top (0.73 uA in all at ff_hot). No flop sees the clock in sleep.

Touchstone files
----------------

`make touchstone` writes build/touchstone/gayal_front_c0.s2p to gayal_front_c7.s2p, the transistors'
S-parameters from 2.0 to 2.8 GHz at tt with the core extracted.
