# Input match centred at code 1, not between the codes

- Seen: sp bench at tt, schematic, after the VCAS fix: S11 -20.6 dB at code 1 but -14.5 dB at
  code 7 and -17.8 dB at code 0 (C0 2.74 pF, Cex 79 fF, Ls 2.05 nH, from a tuning run with ideal
  bias).
- Cause: the bias block, the estimated wire loads and the FC switch add capacitance on g1 that the
  ideal-bias tuning run did not have, so the resonance sat low for the high codes.
- Fix: C0 2.74 -> 2.4 pF, chosen from a sweep of C0, Cex and Ls (scratch copies, sp at tt) as the
  value at which S11 at codes 0 and 7 are equal: -16.0 and -15.9 dB.
