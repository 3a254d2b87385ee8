# The first cut of the model read the gain 1 to 3 dB off

- Seen: with every parameter from the block simulations of the extracted core (tt), the model's S21
  read 1.1 dB low at code 0 and 3.0 dB low at code 7 against the transistors' own sp (16.91 dB at
  code 7). The input side agreed: v(g1) per volt of EMF within 3%, v_gs1/v(g1) within 2.5%
  (an ac run of the macro probing g1, SRC, g3, d1, d3 and D, scratch).
- Cause 1: the cascodes' drain admittance was taken with their sources held, so M2 and M4 each put
  their own gds (1.1 and 2.8 mS) across the drain tank, whose Rp is about 660 ohm. Into D a cascode
  shows y_dd - y_ds*y_sd/y_node, with the node below loaded by M1 or M3, far below its gds.
  With that (model/lna.py, cascode_output) the error fell to 0.18-0.88 dB, still rising with code.
- Cause 2: M3's gate-drain capacitance was multiplied by 1 + gm3/y(d3) alone. D feeds back into d3
  through M4 (y_sd), so d3 swings about 1.6 times v(g3), not 0.86 times, and C3 is about 11%
  larger than the simple Miller form gave; the aux share a3 = C_AUX/(C_AUX + C3) read 0.43 against
  0.39 in the transistors. model/lna.py, solve, now finds the swings of d1, d3 and D together by
  substitution.
- Result: the model's S21 is within 0.02-0.25 dB of the transistors on every code at tt (signoff sim
  of the model bench, extracted core, lna_out schematic).
