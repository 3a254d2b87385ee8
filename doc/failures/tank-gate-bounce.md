# Tank switch nodes pulled below VSS in a strong burst

- Seen: strong_tune0 bench (code 7, TUNE 0, -10 dBm burst at 2.45 GHz), ff_hot, core and lna_out
  extracted, tank on its schematic: the lowest switch-node voltage was -0.467 V against the row's
  -0.3 V. Before the burst the nodes sat at 0.58-0.62 V; during it their mean fell to 0.41-0.55 V
  and the divider's mid node from 0.63 to 0.51 V.
- Cause: the 50 kohm gate resistors leave an off switch's gate free at RF, so it rides on Cgd with
  about 0.4 of its node's swing (the 4x gate swung from -0.32 to +0.22 V). At ff_hot, where Vth is
  lowest, the switch then conducts near the top of each cycle and pulls charge off its node, which
  the 200 kohm feed refills only slowly, so the node's mean walks down until its negative peaks
  forward the junction.
- Fix: a MIM from each switch gate to VSS (about 10 times Cgd: 150, 300 and 600 fF for the 1x, 2x
  and 4x bits) holds the off gates at RF ground while the gate resistor keeps the driver's few
  hundred ohms out of the RF path. Same bench and corner: lowest node -0.073 V; at the locked TUNE
  code -0.032 V. The tune span at tt went from 12.0% to 11.5%, since Cgd now adds fully to the off
  capacitance.
- Drawn: the caps went in at 7, 10 and 14 um square (about 75, 150 and 300 fF, ten times the Cgd of
  the 52, 104 and 208 um switches), with their bottom plates on the gates and the top plates
  strapped to VSS, since one TopMetal1 strap then serves all three. With the 8.6 um units, core and
  lna_out extracted and the tank drawn, the lowest switch node at ff_hot was -0.048 V in
  strong_tune0 and -0.015 V in strong at the locked code; at ff_cold +0.017 V and -0.013 V.
