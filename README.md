# gayal-front

gayal-front is a power-scalable 2.4 GHz low-noise amplifier macro for the receiver of an IoT radio,
in IHP SG13G2 with its 1.2 V sg13_lv MOS (1.08 to 1.32 V, -40 to 85 C). An inductively degenerated
main cascode holds the input match at one fixed bias, while an auxiliary grounded-source cascode, fed
from the same gate through a small C_AUX and biased by a 3-bit PMOS current DAC, scales the gain with
its current over eight codes. In power-down (PD high) it draws 0.33 uA at the fast, 1.32 V, 85 C corner
(schematic, the sequencer's own current left out), and a SystemVerilog sequencer, run inside ngspice
through d_cosim, fast-charges the bias on wake-up.

```
            off-chip                 lna_core (to be drawn)                        on-chip, lumped
 50 ohm --[Lg 11.3 nH, Q30]-- RFIN --|C0|-- g1 --+-- M1 --- M2 --+
                                                 |   |src          +-- D --[Ld 4.39 nH, Q10]-- VDD
                                                 | [Ls 2.05 nH]    |   +-- lna_out: C1 series, C2 + 1.3 ohm shunt,
                                                 +--|C_AUX|-- g3 -- M3 --- M4 --+       1 kohm shunt -- RFOUT -- 50 ohm
 bias: IREF --(PD break)-- Mb1 diode -- vb1 (CN) --[RB 10k, FC switch across]-- g1
       vb1 -- Mn_ref (cascoded) -- PMOS DAC 1x 2x 4x (G2..G0, unused gates at VDD) -- M5 diode -- vb3 --[RBA 10k]-- g3
       VCAS: replica stack at M1/M2 density, 8 pF bypass; VSS in PD
 logic: CLK, RST_N, PD --> wake_seq (gated clock; Icarus in ngspice via d_cosim) --> FC
```

## Results

All figures below come from one run, `signoff run signoff/gayal_front.toml` (whole, 5.0 minutes on
8 cores, 2026-12-23, after the noise bench fix of docs/failures), on the **schematic**: every block in transistors with the kit's junction areas and
estimated wire loads (plain capacitors marked as estimates in ip/lna_rf.sp and ip/lna_out.sp), the
coils as lumped series L-R models, the sequencer in Icarus through d_cosim. Nothing is drawn or
extracted yet, and no model exists yet. The run ended SIGNOFF OPEN: every row built is met at every
corner; the rows of the model, the logic bench and the flow are not built (see `signoff/pending`).

| row (specification) | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| S11, worst of the 8 codes (dB) | <= -10 | -15.9 | -13.8 | -13.6 | -13.6 | -14.7 |
| gain at code 7, S21 (dB) | >= 10 | 17.0 | 16.2 | 16.7 | 16.7 | 17.3 |
| least gain step (dB) | >= 0.2 | 0.41 | 0.40 | 0.41 | 0.38 | 0.40 |
| gain span, code 0 to 7 (dB) | >= 5 | 6.33 | 6.12 | 6.13 | 6.31 | 6.35 |
| NF at code 7, .noise, 290 K source (dB) | <= 4.5 | 1.59 | 1.83 | 1.26 | 1.91 | 1.32 |
| wake-up to within 1 dB, worst of 3 wake-ups (us) | <= 1 | 0.16 | 0.17 | 0.20 | 0.25 | 0.25 |
| power-down current, VDD + IREF pin (uA) | <= 2 (ff_hot) | 0.006 | 0.010 | 0.0001 | 0.33 | 0.004 |
| settled tone gain at code 7 after wake-up (dB) | >= 10 | 16.9 | 16.1 | 16.6 | 16.7 | 17.2 |
| least mu, 0.1-10 GHz, codes 0 and 7 | >= 1 | 1.046 | 1.052 | 1.039 | 1.052 | 1.041 |
| power at code 7 (mW) | <= 10 (tt) | 7.59 | | | | |
| IIP3 at code 7, two tones at -35 dBm (dBm, stretch) | >= -12 (tt) | -1.4 | | | | |
| S11 at tt, worst code (dB, stretch) | <= -13 | -15.9 | | | | |

Mismatch (ss_hot, 40 fixed seeds, schematic, same run): 40 of 40 samples meet S11 and the code-7 gain
(meets_s11_gain mean 1.00 against 0.95); every step of every sample is positive, the least 0.37 dB.

Two further runs, recorded here because they decided settings: in the first 0.5 us of an earlier
timeline of the wake bench at tt (PD released at 0.3 us; read at 0.49 us, before FC opened) the tone
gain read 15.88 dB with gear integration at reltol 1e-4, 15.50 dB with gear at 1e-3 and 15.87 dB with
trapezoidal integration at 1e-3 (scratch copies of the deck, schematic; the wake bench now uses the
last). The whole of that earlier deck (5.3 us, gear, 1e-4) took 18 minutes at tt and gave 16.84 dB and
settling times of 0.13-0.16 us, against 16.88 dB and 0.13-0.16 us from the trapezoidal run above. The IIP3 bench at tt, repeated with tones of -45 and -25 dBm in a scratch copy, gave -1.7 and
+1.8 dBm: the -35 dBm figure lies within 0.3 dB of the small-signal one, and -25 dBm is past it.

The per-code table at tt is what `make sim` prints (schematic; its own runs of the sp, noise and wake
benches at tt):

```
gayal-front at tt (1.2 V, 27 C), schematic with estimated wire loads; runs of `make sim`
code   S11 dB   S21 dB   NF dB    P mW
   0   -16.05    10.63    1.61    1.83
   1   -24.25    13.01    1.67    2.86
   2   -20.53    14.08    1.66    3.70
   3   -18.81    14.88    1.65    4.51
   4   -17.74    15.53    1.63    5.29
   5   -16.98    16.08    1.61    6.07
   6   -16.38    16.55    1.60    6.83
   7   -15.90    16.96    1.59    7.59
wake-up (from PD release to within 1 dB), per wake-up in the run: 0.142 us, 0.130 us, 0.159 us
settled gain at code 7 after wake-up: 16.88 dB, 16.88 dB
settled gain at code 1 after wake-up: 12.96 dB
```


## Commands

- `make sim`: the whole macro at typical (tt, 1.2 V, 27 C): S11, S21, NF and power per gain code, and
  the wake-up, as a table (schematic netlists).
- `make test`: what CI runs (`.ci/run` installs the Python packages into `.venv` and calls it): builds
  everything from source (the sequencer's `.vvp` for d_cosim), runs the measurement tests, runs
  `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending`.

The project needs the `signoff` command (the project's sign-off tool; `signoff help`), ngspice 45 with
XSPICE and its Icarus bridge, Icarus Verilog 13, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run
that ends **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which CI prints. Nothing here is signed off yet.

## Layout of the tree

| folder | what |
|---|---|
| ip/ | one block a file, hand-written SPICE: lna_rf, lna_bias, lna_dac, lna_out (the leaf blocks), lna_core, gayal_front, gayal_front_ms (parents), coils (lumped coil model) |
| rtl/ | wake_seq.sv, the wake-up sequencer |
| benches/ | the ngspice decks (sp, noise, stab, wake, pd, iip3), their fixtures, measure.py (the figures computed in code) and sim_table.py (the table of `make sim`) |
| signoff/ | gayal_front.toml (the configuration), gayal_front.limits.toml (the locked specification table, a byte-equal copy), pending |
| tests/ | test_measure.py and test_wake_seq_cosim.py (pytest), cases/ (test inputs written here), faults/ (planted faults, applied by signoff to a copy) |
| docs/ | review.md (the review table), failures/ (a note for each design failure met) |

## Interface

RFIN from a 50 ohm port through the off-chip Lg; RFOUT into 50 ohm. IREF takes 50 uA from the user's
PMOS mirror (power counts it; PD opens its path). PD, G2..G0, CLK (32 MHz) and RST_N are CMOS at the
supply's levels. PD high is sleep. CLK may run or stop while PD is high; it must run from PD's fall,
and from RST_N's rise with PD low, for at least N_FC + 3 = 9 cycles (a reset is treated as sleep and
runs the count again). Gain codes are static pins, changed only while settled.

## Not done yet

Listed with reasons in `signoff/pending`: the Python model and the model_gain row, the sequencer's
self-checking bench and reset test (with the second review's reset-from-active case), the stock
OpenROAD flow of the sequencer, the drawn and extracted core, three of the four planted faults, and
the sequencer's own current in the power-down figure. The coils are lumped L-R models with the
specified Q at 2.4 GHz only (what that leaves out is written in ip/coils.sp).
