* coils: lumped models of gayal-front's coils (the kit has no inductor model).
* A series L and R that give quality factor q at 2.4 GHz: R = 2*pi*2.4 GHz*L/q.
* What this omits: the winding's own capacitance and self-resonance, the rise of R with frequency
* (skin and proximity effect; here Q grows in proportion to f), substrate loss and capacitance, and
* coupling between coils. Q is right at 2.4 GHz only; band-edge figures (stab) take it as it is.
.subckt coil A B l=1n q=10
L1 A m {l}
R1 m B {2*3.14159265*2.4e9*l/q}
.ends coil
