Corner crossings
================

The five signed-off corners put slow transistors with slow passives at low supply and fast with fast
at high supply. The specification's ranges allow other crossings, so each block's short benches (sp,
noise, stab and pd, which between them exercise the RF branches, the bias, the DAC and the output
match) were run once at six more, outside CI::

    make crossings

The corners are in ``benches/crossings.toml``, kept out of ``signoff/`` so that CI does not run them.
The run below (2026-12-24) was made on the drawn core and the drawn ``lna_out``, both extracted
(``signoff sim`` with the layouts of ``signoff/gayal_front.toml``), with the coils as lumped models,
on the design with the D clamp, Ld 3.6 nH and the DAC reference off at code 0. The power-down
figures include the sequencer's routed cells with CLK running.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ff, 1.08 V, 85 C
     - ss, 1.32 V, -40 C
     - ss, bcs, 1.08 V, 85 C
     - ss, bcs, 1.08 V, -40 C
     - ff, wcs, 1.32 V, 85 C
     - ff, wcs, 1.32 V, -40 C
   * - S11 at 2.4 GHz, worst code (<= -10 dB)
     - -13.0
     - -18.3
     - -11.8
     - -13.1
     - -15.8
     - -16.3
   * - S11 at both band edges, worst code (<= -10 dB)
     - -13.0
     - -14.3
     - -11.8
     - -13.1
     - -12.7
     - -12.6
   * - gain at code 7 (>= 10 dB)
     - 15.8
     - 17.2
     - 15.6
     - 16.2
     - 16.4
     - 17.0
   * - least gain step (>= 0.2 dB)
     - 0.35
     - 0.41
     - 0.36
     - 0.37
     - 0.38
     - 0.41
   * - gain span (>= 5 dB)
     - 5.91
     - 6.78
     - 5.92
     - 5.89
     - 6.54
     - 6.65
   * - NF at code 7 (<= 4.5 dB)
     - 2.03
     - 1.28
     - 2.03
     - 1.41
     - 1.89
     - 1.31
   * - least mu, codes 0 and 7 (>= 1)
     - 1.07
     - 1.06
     - 1.07
     - 1.05
     - 1.09
     - 1.06
   * - power-down current (<= 2 uA)
     - 0.92
     - 0.4
     - 0.35
     - 0.33
     - 1.1
     - 0.44
   * - power at code 7 (mW, the limit is at tt)
     - 7.47
     - 8.91
     - 6.40
     - 5.89
     - 9.91
     - 9.56

Every row is met at every crossing, so no crossing was added as a row. The tightest figures are S11
with slow transistors and fast passives hot (-11.8 dB, where the input resonance moves up with the
smaller MIMs while the slow devices lower ft) and the span of 5.89 dB with the same passives cold.
Power at code 7 reaches 9.91 mW with fast transistors, slow resistors and 1.32 V; the specification
holds power at typical (8.14 mW), and IREF is the user's 50 uA at every corner. The power-down
current is highest with fast transistors hot (1.1 uA), where the sequencer's leakage dominates.

An earlier run of the same benches, before the clamp and with lna_out schematic, met every row too.
The same benches at the same six corners on the schematic, before the core was drawn (same command,
schematic netlists with Lg 11.0 nH and C_AUX 348 fF), also met every row; the least S11 there was
-10.8 dB (ss, bcs, 85 C) and the least band-edge S11 -10.9 dB (ff, wcs, -40 C).
