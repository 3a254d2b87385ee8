# gayal-front

gayal-front is a power-scalable 2.4 GHz low-noise amplifier macro for the receiver of an IoT radio,
in IHP SG13G2 with its 1.2 V sg13_lv MOS (1.08 to 1.32 V, -40 to 85 C). An inductively degenerated
main cascode holds the input match at one fixed bias, while an auxiliary grounded-source cascode, fed
from the same gate through a small C_AUX and biased by a 3-bit PMOS current DAC, scales the gain with
its current over eight codes. In power-down (PD high) it draws 1.09 uA at the fast, 1.32 V, 85 C
corner, the sequencer's routed cells included, and the sequencer (SystemVerilog, run inside ngspice
through d_cosim in the wake-up benches) fast-charges the bias on wake-up. The core (353.5 x 140 um,
0.049 mm^2) and the output match lna_out (58 x 36 um) are drawn, and every bench runs on their
extracted netlists. Only the sequencer's kit cells in the power-down bench stay schematic: they are
the routed netlist as the kit's transistor-level cells, with no wiring extracted. A Python model,
with its parameters from block simulations of the extracted core, gives gain, NF, S11 and IIP3 per
code and agrees with the transistors' gain within 0.4 dB. These figures are from the CI run of the
Results section, made with the core extracted and lna_out still schematic. doc/datasheet.rst is the
datasheet.

```
            off-chip                 lna_core (drawn, extracted)                   on-chip, lumped
 50 ohm --[Lg 10.8 nH, Q30]-- RFIN --|C0|-- g1 --+-- M1 --- M2 --+
                                                 |   |src          +-- D --[Ld 4.39 nH, Q10]-- VDD
                                                 | [Ls 2.05 nH]    |   +-- lna_out (drawn): C1 series, C2 + rsil shunt,
                                                 +--|C_AUX|-- g3 -- M3 --- M4 --+               1 kohm shunt -- RFOUT -- 50 ohm
 bias: IREF --(PD break)-- Mb1 diode -- vb1 (CN) --[RB 10k, FC switch across]-- g1
       vb1 -- Mn_ref x4 (cascoded) -- PMOS DAC 1x 2x 4x (G2..G0, unused gates at VDD) -- M5 x4 diode -- vb3 --[RBA 10k]-- g3
       VCAS: replica stack at M1/M2 density, 8 pF bypass; VSS in PD; vb3 clamped in PD and at code 0
       code 0: the DAC's reference diode opened, so Mn_ref and Mref carry no current
 logic: CLK, RST_N, PD --> wake_seq (gated clock; Icarus in ngspice via d_cosim) --> FC
```

![layout of lna_core](doc/lna_core_layout.png)

The layout (picture above, `make picture`) puts the main and auxiliary branches side by side on the
left, each as four RF devices with their cascodes above, C_AUX between them, a substrate guard ring
around each stack, and C0 at the RFIN edge. The bias block (with its 8 pF VCAS bypass) and the DAC,
whose PMOS reference and units sit in a common-centroid array with dummies, are to the right.

![layout of lna_out](doc/lna_out_layout.png)

The output match lna_out is a block of its own (layout/lna_out.py, picture above at a larger scale).
C1 is on the left with D on its top plate, and C2 is on the right with R2 (rsil) under it. C1's
bottom plate is carried on Metal5 into the column between them, where it rises to TopMetal1 and runs
on to C2's top plate as RFOUT. RSH (rppd) sits under that column, and a row of substrate ties along
the bottom edge takes the lower ends of both resistors to VSS.

## Results

The extracted figures below come from one run: `.ci/run` on a clean clone of commit 2c369cb with an
empty HOME (2026-12-24, 36.5 minutes on 8 cores, of which 31.4 in the spec check of
signoff/gayal_front.toml). The core lna_core is simulated as Magic extracted it from
build/gds/lna_core.gds (capacitance only, every RF finger as its own device on the kit's RF card);
lna_out stays schematic and the coils are lumped series L-R models. The schematic figures beside
them are from an earlier day's runs of the same netlists with `signoff sim ... --schematic` (no wire
estimates), one bench and corner at a time; the match is centred on the extracted core, not on the
schematic. `signoff run signoff/gayal_front.toml` ended **SIGNOFF PASS**: every row is met at every
corner, mismatch included, and its three planted faults are caught.

| row (specification) | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| S11, worst of the 8 codes (dB), extracted | <= -10 | -15.6 | -16.4 | -17.1 | -12.9 | -14.3 |
| the same, schematic | | -11.6 | -12.8 | -13.5 | -10.2 | -10.8 |
| S11 at both band edges, worst code (dB, project row), extracted | <= -10 | -15.6 | -13.4 | -13.2 | -12.9 | -14.3 |
| gain at code 7, S21 (dB), extracted | >= 10 | 16.9 | 16.1 | 16.7 | 16.6 | 17.2 |
| the same, schematic | | 15.9 | 15.2 | 15.9 | 15.6 | 16.2 |
| least gain step (dB), extracted | >= 0.2 | 0.40 | 0.38 | 0.40 | 0.36 | 0.39 |
| gain span, code 0 to 7 (dB), extracted | >= 5 | 6.34 | 6.24 | 6.24 | 6.12 | 6.20 |
| the same, schematic | | 5.95 | 5.83 | 5.87 | 5.81 | 5.89 |
| NF at code 7, .noise, 290 K source (dB), extracted | <= 4.5 | 1.65 | 1.89 | 1.30 | 2.01 | 1.40 |
| the same, schematic | | 2.15 | 2.40 | 1.67 | 2.63 | 1.86 |
| wake-up from a long sleep to within 1 dB (us), extracted | <= 1 | 0.25 | 0.15 | 0.18 | 0.25 | 0.25 |
| wake-up after a 12 ns PD pulse (us), extracted | <= 1 | 0.13 | 0.09 | 0.11 | 0.23 | 0.23 |
| wake-up at code 1 (us, project row), extracted | <= 1 | 0.14 | 0.14 | 0.17 | 0.25 | 0.25 |
| settled tone gain at code 7 after wake-up (dB), extracted | >= 10 | 16.8 | 16.0 | 16.6 | 16.6 | 17.2 |
| code step 7 to 0 and 0 to 7 awake, to 0.1 dB (us, project row), extracted | <= 0.5 | 0.11 | 0.14 | 0.15 | 0.09 | 0.09 |
| power-down current, VDD + IREF pin, sequencer included (uA), extracted | <= 2 (ff_hot) | 0.38 | 0.35 | 0.33 | 1.09 | 0.44 |
| of which the sequencer's cells (uA) | | 0.38 | 0.33 | 0.33 | 0.73 | 0.44 |
| least mu, 0.1-10 GHz, codes 0 and 7, extracted | >= 1 | 1.085 | 1.096 | 1.075 | 1.090 | 1.064 |
| the same, schematic | | 1.10 | 1.10 | 1.09 | 1.11 | 1.08 |
| model S21 against the transistors, worst code (dB) | <= 1 (tt) | 0.25 | 0.15 | 0.18 | 0.32 | 0.38 |
| N_FC margin: 7 clock periods less the bias settling (ns, project row) | >= 0 | 83.7 | 50.9 | 22.4 | 124.5 | 107.7 |
| power at code 7 (mW), extracted | <= 10 (tt) | 8.14 | 6.39 | 5.89 | 9.90 | 9.56 |
| IIP3 at code 7, two tones at -35 dBm (dBm, stretch), extracted | >= -12 (tt) | -2.2 | | | | |
| S11 at tt, worst code (dB, stretch), extracted | <= -13 | -15.6 | | | | |

Mismatch (ss_hot, 40 fixed seeds, extracted, same run): 40 of 40 samples meet S11 and the code-7 gain
(meets_s11_gain mean 1.00 against 0.95); every step of every sample is positive, the least 0.36 dB.
In a separate `signoff sim ... sp --corner ss_hot --samples 40` on the extracted core (an earlier
run of the same netlists), the code-7 aux supply current had a sigma of 5.7% of its mean, and the
main branch's 5.9%.

The sequencer, same run: the logic bench (18 cases against a reference model, N_FC - 1 to N_FC + 3
cycles, PD during the count, 12 ns PD pulses in both clock phases, resets mid-count and from the
active state with CLK running and stopped) counts 0 failures and 0 gated-clock edges in sleep or
after the count; the reset test counts 0 unknown outputs in 2,880 samples. The stock OpenROAD flow
routes it (31 cells, 553 um^2) with no DRC, antenna or routing violation; setup and hold slack with a
5% derate are 4.52 and 0.39 ns at the slow corner and 5.04 and 0.14 ns at the fast one.

The model (same run, at tt): its S21 is within 0.02 to 0.25 dB of the transistors on every code.
N_FC = 6 comes from its bias settling at ss_cold (196 ns, model/n_fc.txt). Its IIP3 at code 7 reads
-3.2 dBm against -2.2 dBm from the two-tone transistor run, and -6.8 dBm at code 0.

`signoff run signoff/lna_core.toml` (same run, about a minute): DRC has no violation, LVS matches, S11 on
every code with the coils and lna_out around the extracted core is met at every corner (worst
-12.9 dB at ff_hot), and the planted layout fault is caught by LVS. It ends SIGNOFF OPEN only on the
two rows of the project's own layout measurement: layout/rule_check.py finds 0 LU.b and 0
wide-metal spacing violations on the built core, but signoff refuses a command bench of a drawn
block that reads no netlist, so a pytest case stands in (see `signoff/pending`).

The per-code table at tt is what `make sim` prints; the one below is benches/sim_table.py (the
script behind `make sim`) reading the tt runs of the sp, noise and wake benches of the same CI run:

```
gayal-front at tt (1.2 V, 27 C), the core extracted, lna_out schematic; runs of `make sim`
code   S11 dB   S21 dB   NF dB    P mW
   0   -15.63    10.58    1.61    2.00
   1   -21.69    13.21    1.67    3.09
   2   -20.83    14.19    1.69    3.98
   3   -20.05    14.93    1.69    4.84
   4   -19.42    15.54    1.68    5.68
   5   -18.91    16.07    1.67    6.51
   6   -18.48    16.52    1.66    7.33
   7   -18.12    16.91    1.65    8.14
wake-up (from PD release to within 1 dB), per wake-up in the run: 0.249 us, 0.134 us
settled gain at code 7 after wake-up: 16.83 dB, 16.83 dB
```

The corner crossings beyond the five signed-off corners are in doc/corner_crossings.rst (`make
crossings`, extracted): every row is met at all six.

lna_out was drawn after that run. `signoff run signoff/lna_out.toml` ends **SIGNOFF PASS**: DRC has
no violation, LVS matches, and its loss from D, fed from the tank's 662 ohm, into 50 ohm at 2.4 GHz
is 0.29 to 0.33 dB over the five corners (worst at ss_hot) against a limit of 1 dB. Magic extracts
12.9 fF from RFOUT to VSS, 4.4 fF across C1 and 3.0 fF from D to VSS, where the schematic had an
estimate of 10 fF at RFOUT. With lna_out extracted in the macro, `signoff sim signoff/gayal_front.toml
BENCH --corner CORNER --samples 0` (one bench and corner at a time) gave the figures below beside
those of the CI run. The match did not move, so C1 and C2 keep their values.

| figure (limit) | corner | CI run, lna_out schematic | lna_out extracted |
|---|---|---|---|
| S11, worst of the 8 codes (dB, <= -10) | tt | -15.6 | -15.63 |
| | ff_hot | -12.9 | -12.90 |
| S11 at both band edges, worst code (dB, <= -10) | tt | -15.6 | -15.63 |
| | ff_hot | -12.9 | -12.90 |
| gain at code 7, S21 (dB, >= 10) | tt | 16.9 | 16.91 |
| | ff_hot | 16.6 | 16.64 |
| least mu, 0.1-10 GHz, codes 0 and 7 (>= 1) | tt | 1.085 | 1.084 |
| | ff_cold | 1.064 | 1.064 |

## Commands

- `make sim`: the whole macro at typical (tt, 1.2 V, 27 C): S11, S21, NF and power per gain code, and
  the wake-up, as a table (the core and lna_out extracted).
- `make layout`: draws the core and the output match, build/gds/lna_core.gds and
  build/gds/lna_out.gds, with the kit's PCells (`klayout -zz -r layout/lna_core.py` and
  `layout/lna_out.py`); `make picture` renders doc/lna_core_layout.png and doc/lna_out_layout.png
  from them.
- `make flow`: the sequencer through the stock OpenROAD flow on ihp-sg13g2 (flow/run_flow.sh, under
  a minute), and its routed netlist as kit-cell SPICE, build/flow/wake_seq_cells.sp. The committed
  copy, ip/wake_seq_cells.sp, must equal it (signoff checks); after a change to the RTL or the flow,
  copy the built file over it.
- `make nfc`: the model bench at every corner, then model/n_fc.txt (generated), the N_FC that the
  bias settling needs; rtl/wake_seq.sv must carry the same value (a pytest case checks).
- `make iip3`: the model's IIP3 on every gain code at tt, against the stretch target.
- `make touchstone`: one .s2p file a gain code in build/touchstone, the extracted core at tt (both
  read one run of the model bench at tt, `make model-tt`).
- `make datasheet`: the datasheet's tables and plots (doc/datasheet/, generated) from the last whole
  `signoff run signoff/gayal_front.toml`.
- `make crossings`: the short benches at six corner crossings beyond the signed-off corners (not in CI).
- `make test`: what CI runs (`.ci/run` installs the Python packages into `.venv` and calls it): builds
  everything from source (the sequencer's `.vvp` for d_cosim, the GDS of the core and lna_out, the
  sequencer's flow), runs the model's and the measurement and layout-check tests, runs `signoff run`
  whole on every configuration in `signoff/`, and prints `signoff/pending`.

The project needs the `signoff` command (the project's sign-off tool; `signoff help`), ngspice 45 with
XSPICE and its Icarus bridge, Icarus Verilog 13, KLayout, Magic and Netgen, OpenROAD and Yosys with
the OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run
that ends **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which CI prints.

## Layout of the tree

| folder | what |
|---|---|
| ip/ | one block a file, hand-written SPICE: lna_rf, lna_bias, lna_dac (drawn as lna_core), lna_out (drawn), lna_core, gayal_front, gayal_front_ms (parents), coils (lumped coil model); wake_seq_cells.sp, the sequencer's routed netlist (generated by the flow) |
| layout/ | klayout.db scripts, one a block (lna_rf, lna_bias, lna_dac) and lna_core.py, which places and wires them; lna_out.py (the output match); rule_check.py (LU.b and wide-metal spacing); snapshot.py (the pictures) |
| rtl/ | wake_seq.sv, the wake-up sequencer |
| tb/ | the sequencer's self-checking bench and its reset test (Icarus), and run_logic.sh, the command bench "logic" |
| flow/ | the sequencer in the stock OpenROAD flow: config.mk, wake_seq.sdc, run_flow.sh, report.py (the command bench "flow"), write_spice.py (the kit-cell netlist) |
| model/ | the Python model: lna.py (the equations), blocks.py and extract.py (block simulations and the parameter file), parameters.py, bench.py (the command bench "model"), n_fc.py (N_FC, with its output n_fc.txt), touchstone.py, datasheet.py |
| benches/ | the ngspice decks (sp, noise, stab, wake, wake_code1, codestep, pd, iip3, and out_loss for lna_out alone), their fixtures, crossings.toml, measure.py (the figures computed in code) and sim_table.py (the table of `make sim`) |
| signoff/ | gayal_front.toml (the macro), lna_core.toml (the drawn core), lna_out.toml (the drawn output match), gayal_front.limits.toml (the locked specification table, a byte-equal copy), pending |
| tests/ | pytest: test_model.py, test_measure.py, test_rule_check.py, test_wake_seq_cosim.py; cases/ (test inputs written here), faults/ (planted faults, applied by signoff to a copy) |
| doc/ | datasheet.rst (with its generated tables and plots in datasheet/), design_review.rst (the review table), corner_crossings.rst, failures/ (a note for each design failure met), the layout pictures |

Four planted faults are built, each a slip a designer could make: Ls typed a decade too large in the
macro top (caught by the S11 row), the bit-1 DAC unit sized as the bit-0 unit in schematic and layout
alike (caught by the gain-step row; the model's gain per code with and without it is in the patch's
note), a drain line of the DAC array drawn one unit short (caught by LVS), and an off-by-one in the
sequencer's count (caught by the logic bench).

## Interface

RFIN from a 50 ohm port through the off-chip Lg; RFOUT into 50 ohm. IREF takes 50 uA from the user's
PMOS mirror (power counts it; PD opens its path). PD, G2..G0, CLK (32 MHz) and RST_N are CMOS at the
supply's levels. PD high is sleep. CLK may run or stop while PD is high; it must run from PD's fall,
and from RST_N's rise with PD low, for at least N_FC + 3 = 9 cycles (a reset is treated as sleep and
runs the count again). Gain codes can change while the macro is awake. doc/datasheet.rst has the pin
table and the timing.

## Open items

`signoff/pending` holds two rows, both of the project's own layout measurement in
signoff/lna_core.toml, which signoff cannot run as rows (their reasons start with 'tool:'); a pytest
case holds the built core to 0 violations of each. Nothing is signed off while they stand, since
signoff/lna_core.toml ends SIGNOFF OPEN. CI took 36.5 minutes on a clean clone against an aim of 30:
the wake-up and code-step transients of the extracted core are about 70% of its simulation time
(doc/failures/wake-run-time.md). The coils are lumped L-R models with the specified Q at 2.4 GHz
only (what that leaves out is written in ip/coils.sp).
