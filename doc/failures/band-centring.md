# Input match centred on the lower band edge

- Seen: the second review (L2): code 7 S11 -15.9 dB at 2.4 GHz and -11.9 dB at 2.4835 GHz (tt),
  -10.4 dB at the upper edge at ss_cold (sp, schematic).
- Cause: C0 had been set so that S11 at codes 0 and 7 were equal at 2.4 GHz alone; codes 1 to 7
  resonated just below the band, code 0 (aux branch off, smaller C_L) above it.
- First fix, on the schematic: the sp bench prints S11 and S21 at both band edges on every code,
  and the project's row s11_band holds both edges to -10 dB at every corner. The off-chip Lg went
  from 11.3 to 11.0 nH: worst S11 over both edges and all codes -13.8 dB at tt (was -12.3), -12.1 dB
  at ss_cold (was -10.7), -12.0 dB at ff_hot.
- Seen again, extracted: with lna_rf drawn (finger-by-finger RF devices, C0's bottom plate and the
  wiring on g1), the worst band-edge S11 was -9.7 dB at ss_cold and -9.8 dB at ss_hot (code 7, upper
  edge) at Lg 11.0 nH. Lg alone could not hold both code 0 and code 7 at every corner: at 10.2 nH
  ff_hot code 0 read -11.2 dB at the lower edge while ss_cold code 7 read -13.0 dB.
- Fix, extracted: C_AUX from 348 to about 275 fF (13.5 um square), which halves the spread between
  code 0 (M3 off) and the other codes, and Lg 10.8 nH. Worst band-edge S11 over the five corners,
  sp on a scratch layout of lna_rf with that C_AUX: -15.6 dB at tt, -13.2 at ss_cold, -13.3 at ss_hot,
  -12.8 at ff_hot, -14.3 at ff_cold; gain at code 7 fell by about 0.5 dB (16.2-17.2 dB).
