# Reference off at code 0: a series switch took the reference leg's headroom

- Seen: the first cut turned the DAC's reference off at code 0 with a transmission gate in series
  between Mref's diode and IDAC (scratch copy, schematic .op). At ss -40 C, where IDAC sits at
  0.50 V, 20u halves dropped 66 mV, Mn_ref's drain fell from 0.399 to 0.378 V and the supply
  current at code 7 fell by 1.3% (5.405 to 5.334 mA); 4u halves dropped 213 mV. Neither half
  conducts well there: the NMOS sees 0.58 V of gate drive with its source near 0.5 V, and the PMOS
  alone (20u, with a 0.5u NMOS) dropped 0.51 V.
- Cause: the switch carried the full reference current at a node only about 0.5 V from either
  rail at 1.08 V, so its drop came out of the cascoded Mn_ref leg.
- Fix: the switch Ms now closes Mref's diode (drain IDAC, gate ref) and carries no DC, and Mrz
  lifts ref to VDD at code 0, so Mref stops and the leg draws nothing. IDAC stays at 0.498 V at
  ss -40 C and the supply current at codes 1 and 7 is unchanged; code 0 draws 0.23 mW less at tt
  (sp bench, extracted).
- The first drawing of the decode strip had two DRC errors: the pSD of the NAND's separate PMOS at a
  1.5 um pitch stood 0.16 um apart (rule 0.31 um), and the ref column took vias for the gate line of
  array row 2 and the bit-1 strip with centres 0.28 um apart (Via3 space 0.22 um). The PMOS pitch is
  now 1.7 um, and a Metal3 line closer than a via pitch to a tapped one joins it on Metal3.
