* lna_out: output match of gayal-front, D (the drain tank, with Ld outside) to RFOUT (50 ohm).
* C1 series and C2 shunt form a capacitive divider that turns 50 ohm up towards the tank's Rp
* (Q*w0*Ld, about 540 ohm with Ld 3.6 nH Q 10, when the match was tuned; 350 ohm with Ld 2.28 nH now).
* Damping: a few ohms in series with C2 and 1 kohm from RFOUT to VSS keep the network from being
* purely reactive at 0.1 and 10 GHz, where mu <= 1/|S22| would otherwise sit at 1.
.subckt lna_out D RFOUT VSS
* C1: 1.09 pF series (27 um square MIM).
XC1 D RFOUT cap_cmim w=27u l=27u
* C2: 0.75 pF shunt (22.4 um square MIM) with its damping resistor.
XC2 RFOUT c2r cap_cmim w=22.4u l=22.4u
* R2: rsil 10 um wide and 3 um long in series with C2. At 0.5 um long (about 1.3 ohm) mu_min was
* 1.057 at tt; at 3 um it is 1.104 for 0.06 dB of gain, margin for the extracted drain and RFOUT.
XR2 c2r VSS VSS rsil w=10u l=3u
* RSH: about 1 kohm of rppd at RFOUT for band-edge damping (costs about 0.4 dB of gain).
XRSH RFOUT VSS VSS rppd w=1u l=3.6u
.ends lna_out
