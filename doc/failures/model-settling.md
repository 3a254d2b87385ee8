# Model's bias settling missed the transient

- Seen: the model's first settling equation, t = C*Vb1/IREF + 5*tau (VB1 and g1 only), against the
  transient of blocks.settle_run (code 1, FC held closed, VB1 and VB3 within 2 mV), model bench, the
  core and lna_out extracted:

  | ns | tt | ss_hot | ss_cold | ff_hot | ff_cold |
  |---|---|---|---|---|---|
  | model, C*Vb1/IREF + 5*tau | 111.8 | 171.5 | 257.3 | 81.9 | 86.2 |
  | transient | 134.8 | 168.3 | 197.0 | 94.5 | 111.0 |
  | VB1 alone in the transient | 81 | 108 | 135 | 61 | 67 |

  It read 13 to 22% short at tt and at both fast corners and 31% long at ss_cold, against the
  row's 15%, and gave N_FC = 8 where the transient needs 6.
- Cause, short: the transient's time is set by VB3, not by VB1. The replica starts feeding VCAS
  only once VB1 is up, and the DAC's reference leg is cascoded at VCAS, so VB3 waits for the 8 pF
  VCAS bypass to charge to about half its final value. VB3's step of 0.36 to 0.53 V then reaches g1
  through C_AUX and pushes VB1 3 to 6.5 mV out of its band, and the last part of the settling is
  VB1's recovery from that.
- Cause, long: at ss_cold the FC switch barely conducts at Vb1 (RB with the switch beside it
  9.2 kohm against 1.37 kohm at tt), so tau is 38 ns. Five of them assume a tail that starts near
  the whole step, but VB1 is only 17 mV short when the slew is over.
- Fix: the model now takes the later of two paths, each from block runs at the corner.
  - VB1 path: the slew C*Vb1/IREF, then tau*ln(V_error/2 mV). V_error comes from the pin's node
    charged as C(V)*dV/dt = IREF - I(V), with C(V) and the diodes' current I(V) from the forced-pin
    run (blocks.bias_run).
  - Aux path: the slew, then VCAS charged by the replica's current into its bypass up to the level
    at which the LSB reaches 10% of its current, then VB3's rise, and VB1's recovery from the
    C_AUX-coupled step through the two RC sections of VB1 and g1. VCAS's current and capacitance
    and the LSB's current against VCAS come from blocks.aux_run, which holds VCAS and then VB3 with
    a source at 25 levels. VB3's rise is the longer of VCAS's passage through the LSB's 10-90%
    window and one LSB charging VB3's node.

The new figures come from the model bench with the core and lna_out extracted and the tank on its
schematic. They are the runs that wrote model/n_fc.txt: `signoff sim` of the model bench into
build/nfc at each corner, then `python -m model.n_fc build/nfc`.

| ns | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| slew | 51.4 | 59.5 | 67.1 | 38.2 | 44.6 |
| VB1's error after the slew (mV) | 33.7 | 28.9 | 17.1 | 39.4 | 33.9 |
| VB1 path | 85.5 | 119.4 | 148.6 | 64.3 | 68.2 |
| VCAS to the LSB's turn-on | 26.6 | 35.8 | 49.8 | 13.4 | 20.8 |
| VB3's rise | 41.7 | 47.6 | 47.3 | 29.5 | 32.1 |
| VB1's recovery from the start of VB3's rise | 55.8 | 78.4 | 98.1 | 38.6 | 41.2 |
| aux path, the model's t_settle | 133.8 | 173.7 | 214.9 | 90.2 | 106.6 |
| transient | 134.8 | 168.3 | 197.0 | 94.5 | 111.0 |
| error (%) | 0.7 | 3.2 | 9.1 | 4.5 | 4.0 |

The aux path is the later one at every corner. At ss_cold the model reads long because it starts
the recovery from rest. In the transient, VB1 is still 2.4 mV low from its own tail when VB3's step
arrives, so the first part of the step only cancels that. The model's N_FC is 6, set at ss_cold,
the same as in the RTL. The margin there is 3.8 ns.
