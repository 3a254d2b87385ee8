# Code-0 decode: floating stack nodes stopped the bias-settling transient at ss -40 C

- Seen: with the reference switch added, the model bench at ss_cold exited with 1 (extracted core).
  Its bias-settling transient (code 1, PD released at 20 ns, trap, KLU) stopped at its first step
  with "timestep too small" on the G1 source's branch, so model_gain and nfc_margin gave no value.
  The same deck ran at tt, ss_hot, ff_hot and ff_cold, and at ss_cold with the sparse solver or
  with the schematic core.
- Cause: the decode's NAND had gb2 at its output and gb0 at VSS. At code 1 (gb0 low) the two
  stack nodes were cut off from VSS and floated near 0.9 V, held only by subthreshold current at
  -40 C. A 1 Gohm resistor from them to VSS in a scratch copy of the extracted netlist let the
  deck run, and one to VDD did not.
- Fix: gb0 is now at the NAND's output and gb2 at VSS, so at code 1 both stack nodes sit at VSS.
  The logic is the same. The extracted scratch copy with the gates swapped ran at all five
  corners before the layout was changed.
