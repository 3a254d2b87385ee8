# RF transistors on the low-frequency card: NF 1.5 dB optimistic

- Seen: the second review (L1) ran the noise bench with `rfmode=1` on M1 to M4 and nothing else
  changed: nf_c7_db 3.13 dB at tt and 3.73 dB at ff_hot, against 1.59 and 1.91 dB on the default
  card; S21 1.5 dB lower on every code (schematic).
- Cause: the default card has no gate resistance. The RF card adds rshg (3 ohm/sq) per finger and
  rgo (40 ohm) once per device: in PSP the per-finger resistance is
  rshg*(W_f/(3*ngcon) + xgw)/(ngcon*L) + nf*rgo, and the device's nf fingers in parallel divide it
  by nf, so rgo stays 40 ohm whatever the finger count. With ngcon = 2 (gate contacts at both ends)
  and 5 um fingers the sheet part of M1 is under 0.5 ohm; the 40 ohm offset was the whole loss.
- Fix: M1 to M4 carry `rfmode=1` and are each four devices (M1 and M2 four of 7 fingers, M3 and M4
  four of 12), each with its own two-sided gate feed, so the offset is 10 ohm. Noise bench at tt:
  nf_c7_db 2.06 dB (one 28-finger M1 on the RF card: 3.13 dB; the same fingers as 28 single-finger
  devices, the way signoff simulates an extracted RF device: 1.99 dB). Schematic runs,
  `signoff sim signoff/gayal_front.toml noise --corner tt`.
