Corner crossings
================

The five signed-off corners put slow transistors with slow passives at low supply and fast with fast
at high supply. The specification's ranges allow other crossings, so each block's short benches (sp,
noise, stab and pd, which between them exercise the RF branches, the bias, the DAC and the output
match) were run once at six more, outside CI::

    make crossings

The corners are in ``benches/crossings.toml``, kept out of ``signoff/`` so that CI does not run them.
The run below was made on the drawn core, extracted (``signoff sim`` with the layout of
``signoff/gayal_front.toml``), with ``lna_out`` and the coils as schematic and lumped models, after
the C_AUX and Lg re-centring of the extracted core.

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
     - -13.1
     - -18.5
     - -11.9
     - -13.2
     - -15.6
     - -16.1
   * - S11 at both band edges, worst code (<= -10 dB)
     - -13.1
     - -14.1
     - -11.9
     - -13.2
     - -12.5
     - -12.4
   * - gain at code 7 (>= 10 dB)
     - 16.2
     - 17.6
     - 16.1
     - 16.6
     - 16.8
     - 17.4
   * - least gain step (>= 0.2 dB)
     - 0.35
     - 0.41
     - 0.36
     - 0.37
     - 0.38
     - 0.41
   * - gain span (>= 5 dB)
     - 5.87
     - 6.76
     - 5.89
     - 5.86
     - 6.51
     - 6.63
   * - NF at code 7 (<= 4.5 dB)
     - 2.02
     - 1.27
     - 2.02
     - 1.40
     - 1.88
     - 1.30
   * - least mu, codes 0 and 7 (>= 1)
     - 1.09
     - 1.07
     - 1.09
     - 1.06
     - 1.10
     - 1.08
   * - power-down current (<= 2 uA)
     - 0.34
     - 0.0002
     - 0.013
     - 0.0001
     - 0.37
     - 0.003
   * - power at code 7 (mW, the limit is at tt)
     - 7.47
     - 8.91
     - 6.39
     - 5.89
     - 9.90
     - 9.56

Every row is met at every crossing, so no crossing was added as a row. The tightest figures are S11
with slow transistors and fast passives hot (-11.9 dB, where the input resonance moves up with the
smaller MIMs while the slow devices lower ft) and the span of 5.86 dB there. Power at code 7 reaches
9.90 mW with fast transistors, slow resistors and 1.32 V; the specification holds power at typical
(8.14 mW), and IREF is the user's 50 uA at every corner.

The same benches at the same six corners on the schematic, before the core was drawn (same command,
schematic netlists with Lg 11.0 nH and C_AUX 348 fF), also met every row; the least S11 there was
-10.8 dB (ss, bcs, 85 C) and the least band-edge S11 -10.9 dB (ff, wcs, -40 C).
