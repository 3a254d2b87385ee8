# Input match centred on the lower band edge

- Seen: the second review (L2): code 7 S11 -15.9 dB at 2.4 GHz and -11.9 dB at 2.4835 GHz (tt),
  -10.4 dB at the upper edge at ss_cold (sp, schematic).
- Cause: C0 had been set so that S11 at codes 0 and 7 were equal at 2.4 GHz alone; codes 1 to 7
  resonate just below the band, code 0 (aux branch off, smaller C_L) above it.
- Fix: the sp bench now prints S11 and S21 at both band edges on every code, and the project's row
  s11_band holds both edges to -10 dB at every corner. The off-chip Lg went from 11.3 to 11.0 nH:
  worst S11 over both edges and all codes, schematic, -13.8 dB at tt (was -12.3), -12.1 dB at
  ss_cold (was -10.7), -12.0 dB at ff_hot (code 0 at 2.4 GHz; was -13.3). A smaller Lg helps codes
  1 to 7 and hurts code 0, so the code spread of C_L sets the floor.
