# A strong input drove the cascodes past the card's Vds

- Seen: a -10 dBm burst at 2.45 GHz beside the -40 dBm wanted tone at 2.40 GHz, code 7, tt,
  extracted core (the strong bench, before the fix). D swung from 0.12 to 2.36 V, and the cascodes
  saw Vds up to 1.64 V (M2) and 1.75 V (M4) against VDS_MAX = 1.6 V of the sg13_lv cards, the RF
  card included. The wanted tone was back within 1 dB 2 ns after the burst, so only the safe
  area was at stake.
- Cause: D sits at VDD through Ld, so its swing adds to the supply, while the cascodes' sources sit
  near VCAS less a threshold (about 0.6 V) at the top of the swing. Nothing limited the swing above
  VDD but the tank.

## Options and their cost

| option | gain c7 (dB) | NF c7 (dB) | worst S11 (dB) | power c7 (mW) | peak Vds, M4 (V) |
|---|---|---|---|---|---|
| none (before), tt, extracted | 16.91 | 1.65 | -15.6 | 8.14 | 1.75 |
| thick-oxide cascodes, tt, schematic | 13.02 | 2.53 | -13.3 | 6.57 | 1.55 |
| the same, M5 cut to 3 fingers, tt, schematic | 13.64 | 2.54 | -13.3 | 7.95 | 1.60 |
| D clamp, 240 um, Ld 3.6 nH, tt, extracted | 16.52 | 1.66 | -15.5 | 8.14 | 1.34 |

The schematic reference for the thick-oxide rows is 15.93 dB, 2.15 dB, -11.6 dB, 8.14 mW and 1.68 V.

- Thick-oxide cascodes (sg13_hv_nmos for M2 and M4 at their minimum length of 0.45 um, with the
  replica's upper device and the DAC reference's cascodes also thick-oxide, so that VCAS follows
  them). The hv threshold is 0.69 V at tt, so the replica asks for about 1.4 V and VCAS sits at the
  supply. M1's and M3's drains then fall to 0.2 V at ss, their currents drop below their mirrors',
  and the hv cascode's fT is 4.5 GHz (M2) against 16 GHz. The span fell to 4.76 dB at ss_cold,
  under its 5 dB limit. Cutting M5 restored the span (5.25 dB or more), but M3 stood 3 mV above its
  Vdsat at ss_hot. D still reached 2.04 V, and the hv card's VDB_MAX is also 1.6 V. Rejected.
- VCAS raised, or a replica that puts the cascodes' sources higher. At ss VCAS already sits 50 mV
  under VDD, and at tt and ff a higher VCAS moves M1's drain away from its mirror's Vds. Every bias
  and the DAC reference would move with it. Not run.
- A limit on the swing at D (chosen). A diode-connected sg13_lv_nmos from D to VDD conducts once D
  rises a threshold above VDD, about 0.7 V with VDD on its source. Scratch runs put a schematic clamp
  at the macro top around the extracted core (strong bench, code 7):

  | clamp width | tt | ff_hot | ff_cold |
  |---|---|---|---|
  | 20 um | 1.61 V | | |
  | 60 um | 1.49 V | | |
  | 120 um | 1.41 V | 1.53 V | 1.55 V |
  | 240 um | | 1.45 V | 1.47 V |

  We drew 240 um as four devices of twelve 5 um fingers in lna_rf, above the bias bus. With the
  clamp drawn, the gain at code 7 fell from 16.91 to 15.96 dB (tt), and a sweep showed the drain
  peak moved from about 2.4 to 2.2 GHz. The clamp's gate puts about 0.17 pF on D. Ld from 4.39 to
  3.6 nH recentred the drain. The cost is 0.4 dB of gain at code 7. NF and power stayed as they
  were, and the worst S11 moved from -15.6 to -15.5 dB at tt. mu fell from 1.064 to 1.050 at
  ff_cold (stab bench). The clamp is off at -40 dBm (D swings 50 mV), and the model carries it as
  an admittance at D.

## Fix

The clamp and Ld 3.6 nH. With them, M4's peak Vds is 1.34 V at tt and 1.46 V at ff_hot at code 7
(strong bench, extracted, `signoff sim` runs). The rows strong_vds, strong_vgs, strong_vgd and
strong_recovery hold every corner for codes 7 and 0.

Note that trap at reltol 1e-4 stopped with 'timestep too small' at the first step at ff_cold once the
clamp was in, after the operating point had needed gmin stepping. Gear at reltol 1e-4 stopped there
too. Trap at reltol 1e-3 with a 10 ps step ran, and the strong decks use it.

## The drain-bulk figure

The strong benches print the peak drain-bulk voltage beside the card's VDB_MAX of 1.6 V. With the
clamp, D still reaches about 2 V against the grounded substrate. The kit's figure is the threshold
of its safe-operating-area check (off unless SWSOA is set), not a junction rating. The hv card
carries the same 1.6 V, although its drain sits at 3 V against the substrate in normal use. The
kit's diode models give a reverse breakdown of 11.6 V for n+ to substrate and 12.1 V for p+ to
n-well. We therefore print the figure and do not judge it.
