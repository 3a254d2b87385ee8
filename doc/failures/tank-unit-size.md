# Band-tuning tank: span short with 53 fF units, and a lossy off state

- Seen: the tune bench at tt (core and lna_out extracted, lna_tank schematic, Ld 3.6 nH), with units
  of 5.9 um (53 fF) and 24 um of switch a unit: the gain peak moved from 2.290 GHz at TUNE 0 to
  2.125 GHz at TUNE 7, 6.8% of 2.44 GHz against the 10% wanted. The tank alone at a port at D had a
  Q of 14 at TUNE 0.
- Cause of the short span: D carries about 1.9 pF once lna_out's shunt branch is counted, not the
  1.2 pF of the plan, and the gain peak follows the drain resonance only in part, because the input
  match (Q near 1.3) pulls it toward 2.4 GHz. Every off unit also keeps its 200 kohm rppd feed's
  14 fF of end capacitance (the kit's rppd model puts half of the body's area and fringe
  capacitance at each end), so Coff/Con of the 1x bit is 0.35 rather than 0.23.
- Cause of the lossy off state: the switch gates were held by a driver of a few hundred ohms. In
  series with Cgd (about 24 fF for the 4x switch, 2.7 kohm at 2.44 GHz) that is a loss near R = X.
- Fix: 50 kohm rppd gate resistors, so an off gate rides on Cgd and Cgs (Q at TUNE 0 from 14 to 66
  with the small units). Units of 8 um (99 fF) with 44 um of switch each (Ron 15 ohm, Q 45 at tt),
  and Ld 2.4 nH so that TUNE 4 peaks at 2.45 GHz. Tune bench at tt: 2.631 to 2.338 GHz, 12.0% of
  2.44 GHz, steps 1.43-2.13%. The span and steps held at the four other corners (11.4-12.9%, steps
  at most 2.24%), all on the schematic tank.
- Left as it is: the fixed feed capacitance makes the weights 70, 82, 70, 95, 70, 82, 70 fF a step
  rather than equal; every step still moves the peak by less than the 2.5% allowed.

## Second cut, with gate caps

- Seen: the gate caps of doc/failures/tank-gate-bounce.md put Cgd fully into every off node. With the
  drawn 8 um tank the tune span had been 11.19% at tt and 10.61% at ff_hot, and the caps would have
  left about 10.2% at ff_hot against the 10% wanted.
- Fix: units of 8.6 um (112 fF at tt) with 52 um of switch each, 13 fingers of 4 um, which keeps
  the unit's Ron near 12 ohm and its Q near 48 at tt. Ld came down to 2.28 nH so that the locked
  TUNE 4 peaks at 2.440 GHz at tt.
- Result, tune bench with core, lna_out and tank all extracted:

| Corner | TUNE 0 (GHz) | TUNE 7 (GHz) | Span | Largest step |
|---|---|---|---|---|
| tt | 2.626 | 2.327 | 12.26% | 2.04% |
| ss_hot | 2.568 | 2.261 | 12.54% | 2.08% |
| ss_cold | 2.585 | 2.263 | 13.18% | 2.21% |
| ff_hot | 2.688 | 2.405 | 11.63% | 1.95% |
| ff_cold | 2.699 | 2.403 | 12.13% | 2.04% |
