# gayal-front

gayal-front is a power-scalable 2.4 GHz low-noise amplifier macro for the receiver of an IoT radio,
in IHP SG13G2 with its 1.2 V sg13_lv MOS (1.08 to 1.32 V, -40 to 85 C). An inductively degenerated
main cascode holds the input match at one fixed bias, while an auxiliary grounded-source cascode, fed
from the same gate through a small C_AUX and biased by a 3-bit PMOS current DAC, scales the gain with
its current over eight codes. Power-down (PD high) leaves it drawing nanoamperes, and a SystemVerilog
sequencer, run inside ngspice through d_cosim, fast-charges the bias on wake-up.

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

## Results

RESULTS_TABLE

## Layout of the tree

| folder | what |
|---|---|
| ip/ | one block a file, hand-written SPICE: lna_rf, lna_bias, lna_dac, lna_out (the leaf blocks), lna_core, gayal_front, gayal_front_ms (parents), coils (lumped coil model) |
| rtl/ | wake_seq.sv, the wake-up sequencer |
| benches/ | the ngspice decks (sp, noise, stab, wake, pd, iip3), their fixtures, measure.py (the figures computed in code) and sim_table.py (the table of `make sim`) |
| signoff/ | gayal_front.toml (the configuration), gayal_front.limits.toml (the locked specification table, a byte-equal copy), pending |
| tests/ | test_measure.py (pytest), cases/ (test inputs written here), faults/ (planted faults) |
| docs/ | review.md (the review table), failures/ (a note for each design failure met) |

## Interface

RFIN from a 50 ohm port through the off-chip Lg; RFOUT into 50 ohm. IREF takes 50 uA from the user's
PMOS mirror (power counts it; PD opens its path). PD, G2..G0, CLK (32 MHz) and RST_N are CMOS at the
supply's levels. PD high is sleep. CLK may run or stop while PD is high; it must run from PD's fall,
and from RST_N's rise with PD low, for at least N_FC + 3 = 9 cycles (a reset is treated as sleep and
runs the count again). Gain codes are static pins, changed only while settled.
