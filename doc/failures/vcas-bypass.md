# VCAS bypass too small: the cascode gates coupled the branches

- Seen: sp bench at tt, schematic, first run of the whole macro with the bias block's first cut
  (VCAS bypass 2 pF): S11 at code 7 -11.9 dB and span 5.4 dB, against -15.9 dB and 6.5 dB with an
  ideal 100 pF on VCAS in a scratch copy of the same netlist.
- Cause: 2 pF is 33 ohm at 2.4 GHz, against about 0.5 pF of Cgs2 + Cgs4 on the node. The shared
  cascode gate carried RF, coupling the aux branch's source node into the main branch and moving
  the input match with code.
- Fix: 8 pF MIM on VCAS (8 ohm at 2.4 GHz; 10 pF total gave -14.7 dB in the scratch sweep), and the
  replica feed raised from 33 to about 100 uA so that it still charges VCAS in under 100 ns at
  wake-up (8 pF x 1.07 V / 100 uA). Cost: about 0.08 mW.
