# Code 0 had no defined DAC state: a slow gain tail after a step to code 0

- Seen: the second review (L3) stepped the code from 7 to 0 while awake: within 1 dB in under
  50 ns, then a 0.5 dB creep for more than 0.75 us (tt, ss_cold, ff_hot, schematic).
- Cause: with every unit off nothing drives VB3; it decayed through M5 in weak inversion, and M3's
  current followed it.
- Fix: a code-0 clamp in lna_dac, three NMOS in series on the inverted bits from VB3 to VSS, so VB3
  is held at VSS exactly when no unit is on. The code-step bench (benches/codestep.sp, a row of
  the project's own configuration, code_settle, at most 0.5 us to within 0.1 dB) reads at tt,
  schematic: 0.127 us for 7 to 0 and 0.094 us for 0 to 7; the same deck with the clamp opened
  (scratch copy) read 0.281 us for 7 to 0. The DAC had already been scaled four times (below), which
  shortened the tail that the review saw before the clamp was added.
