# gayal-front

gayal-front is a power-scalable 2.4 GHz low-noise amplifier macro for the receiver of an IoT radio,
in IHP SG13G2 with its 1.2 V sg13_lv MOS (1.08 to 1.32 V, -40 to 85 C). An inductively degenerated
main cascode holds the input match at one fixed bias, while an auxiliary grounded-source cascode, fed
from the same gate through a small C_AUX and biased by a 3-bit PMOS current DAC, scales the gain with
its current over eight codes. A switched-capacitor tank at the drain (lna_tank, TUNE2..0) moves the
output resonance over eight steps, so the gain peak can be set to the band's centre at any corner.
In power-down (PD high) it draws 1.10 uA at the fast, 1.32 V, 85 C
corner, the sequencer's routed cells included, and the sequencer (SystemVerilog, run inside ngspice
through d_cosim in the wake-up benches) fast-charges the bias on wake-up. The core (353.5 x 140 um,
0.049 mm^2), the output match lna_out (58 x 36 um) and the tank lna_tank are drawn, and every bench
runs on their extracted netlists. Only the sequencer's kit cells stay schematic, all of them in the
power-down bench and its FC output buffer in the wake-up benches: they are the routed netlist as the
kit's transistor-level cells, with no wiring extracted. A Python model,
with its parameters from block simulations of the extracted core, gives gain, NF, S11 and IIP3 per
code and agrees with the transistors' gain within 0.31 dB at tt and 0.41 dB at every corner. A diode-connected clamp from the drain node
to VDD keeps the cascodes inside the kit's 1.6 V Vds when a -10 dBm signal reaches the input. These
figures are from the run of the Results section, with the core, lna_out and lna_tank extracted.
doc/datasheet.rst is the datasheet.

```
            off-chip                     lna_core (drawn, extracted)                   on-chip, lumped
 50 ohm --[Lg 10.8 nH ±2%, Q30]-- RFIN --|C0|-- g1 --+-- M1 --- M2 --+
                                                     |   |src          +-- D --[Ld 2.4 nH, Q10]-- VDD, D clamp (NMOS diode) to VDD
                                                     | [Ls 2.05 nH]    |   +-- lna_out (drawn): C1 series, C2 + rsil shunt,
                                                     +--|C_AUX|-- g3 -- M3 --- M4 --+               1 kohm shunt -- RFOUT -- 50 ohm
                                                                                       +-- lna_tank (drawn): MIM units 1x 2x 4x -- switch nodes
                                                                                           (held near mid-rail by rppd) -- NMOS to VSS (TUNE2..0)
 bias: IREF --(PD break)-- Mb1 diode -- vb1 (CN) --[RB 10k, FC switch across]-- g1
       vb1 -- Mn_ref x4 (cascoded) -- PMOS DAC 1x 2x 4x (G2..G0, unused gates at VDD) -- M5 x4 diode -- vb3 --[RBA 10k]-- g3
       VCAS: replica stack at M1/M2 density, 8 pF bypass; VSS in PD; vb3 clamped in PD and at code 0
       code 0: the DAC's reference diode opened, so Mn_ref and Mref carry no current
 logic: CLK, RST_N, PD --> wake_seq (gated clock; Icarus in ngspice via d_cosim) --> FC
```

![layout of lna_core](doc/lna_core_layout.png)

The layout (picture above, `make picture`) puts the main and auxiliary branches side by side on the
left, each as four RF devices with their cascodes above, C_AUX between them, a substrate guard ring
around each stack, and C0 at the RFIN edge. The D clamp sits in a ring of its own above the bias
lines, right of the riser that takes D to the top edge. The bias block (with its 8 pF VCAS bypass) and the DAC,
whose PMOS reference and units sit in a common-centroid array with dummies, are to the right.

![layout of lna_out](doc/lna_out_layout.png)

The output match lna_out is a block of its own (layout/lna_out.py, picture above at a larger scale).
C1 is on the left with D on its top plate, and C2 is on the right with R2 (rsil) under it. C1's
bottom plate is carried on Metal5 into the column between them, where it rises to TopMetal1 and runs
on to C2's top plate as RFOUT. RSH (rppd) sits under that column, and a row of substrate ties along
the bottom edge takes the lower ends of both resistors to VSS.

![layout of lna_tank](doc/lna_tank_layout.png)

The band-tuning tank lna_tank (layout/lna_tank.py, picture above) hangs on D beside lna_out. Its
seven equal MIM units form a 3 x 3 array about the 1x unit, the 2x units above and below it and the
4x units on the corners, with two dummies that have both plates on D. Each bit's units share a switch
node, which an NMOS shunts to VSS when its TUNE pin is high. The switches sit under the array, the
200 kohm feeds that hold an off node near mid-rail stand in columns beside it, and the drivers and
the divider run along the bottom. A 50 kohm resistor and a MIM to VSS at each switch gate keep an off
gate still at RF, so a strong burst cannot turn the switch on and walk its node below VSS.

## Results

The figures below come from one whole run, `.ci/run` on a clean clone of commit a05d4b9 with an
empty HOME (2026-12-25, 65 minutes on 8 cores), with the core lna_core, the output match
lna_out and the tank lna_tank simulated as Magic extracted them (capacitance only, every RF finger
as its own device on the kit's RF card) and the coils as lumped series L-R models. Every row of
signoff/gayal_front.toml was met at every corner there, mismatch included, and its five planted
faults were caught. The locked rows are judged at TUNE 4. The guaranteed NF is the larger of the
extracted and the schematic figure (`make nf-schematic`, run after the whole run on the same
netlists), because the extracted NF reads low: each extracted RF finger is simulated as its own
device, which divides the card's 40 ohm gate resistance a device by the finger count.

<!-- begin: corner table, generated by model/datasheet.py (make datasheet); do not edit -->
From the CI run of commit a05d4b9 (.ci/run on a clean clone, 2026-12-25).

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| S11, worst code (dB) | <= -10 | -14.7 | -16.4 | -17.5 | -11.9 | -13.3 |
| S11 at the band edges, worst code (dB) | <= -10 | -14.7 | -13.8 | -13.7 | -11.9 | -13.3 |
| S21 at code 7 (dB) | >= 10 | 15.04 | 14.45 | 14.96 | 14.30 | 14.84 |
| least gain step (dB) | >= 0.2 | 0.41 | 0.40 | 0.41 | 0.38 | 0.41 |
| gain span, code 0 to 7 (dB) | >= 5 | 6.55 | 6.40 | 6.35 | 6.42 | 6.44 |
| NF at code 7, extracted (dB) | <= 4.5 | 1.69 | 1.93 | 1.34 | 2.05 | 1.42 |
| NF at code 7, schematic (dB) | <= 4.5 | 2.19 | 2.44 | 1.71 | 2.67 | 1.89 |
| NF at code 7, guaranteed (dB) | <= 4.5 | 2.19 | 2.44 | 1.71 | 2.67 | 1.89 |
| wake-up from a long sleep, to within 1 dB (us) | <= 1 | 0.25 | 0.15 | 0.18 | 0.25 | 0.25 |
| wake-up after a 12 ns PD pulse (us) | <= 1 | 0.14 | 0.09 | 0.12 | 0.23 | 0.23 |
| wake-up at code 1 (us) | <= 1 | 0.14 | 0.15 | 0.17 | 0.25 | 0.25 |
| code step 7 to 0 and 0 to 7, to 0.1 dB (us) | <= 0.5 | 0.12 | 0.14 | 0.15 | 0.09 | 0.09 |
| power at code 7 (mW) | <= 10 at tt | 8.15 | 6.40 | 5.90 | 9.92 | 9.57 |
| power-down current, VDD and IREF (uA) | <= 2 at ff_hot | 0.382 | 0.346 | 0.325 | 1.102 | 0.440 |
| of which the sequencer (uA) | within the above | 0.376 | 0.332 | 0.325 | 0.726 | 0.435 |
| least mu, 0.1-10 GHz | >= 1 | 1.052 | 1.067 | 1.047 | 1.055 | 1.040 |
| model S21 error, worst code (dB) | <= 1 at tt | 0.31 | 0.21 | 0.24 | 0.37 | 0.40 |
| N_FC margin (ns) | >= 0 | 85.0 | 45.0 | 3.8 | 128.5 | 112.2 |
| band tuning: span of the gain peak, TUNE 0 to 7 (% of 2.44 GHz) | >= 10 | 12.3 | 12.5 | 13.2 | 11.6 | 12.1 |
| band tuning: largest step (% of 2.44 GHz) | <= 2.5 | 2.04 | 2.08 | 2.21 | 1.95 | 2.04 |
| band tuning: nearest TUNE code's offset from 2.44 GHz (%) | <= 1.5 | 0.02 | 0.50 | 0.18 | 0.11 | 0.15 |
| -10 dBm burst, code 7: peak Vds of M1-M4, FC, clamp and tank (V) | <= 1.6 | 1.37 | 1.26 | 1.34 | 1.47 | 1.50 |
| -10 dBm burst, code 7: peak Vgs (V) | <= 1.6 | 1.21 | 1.09 | 1.09 | 1.32 | 1.32 |
| -10 dBm burst, code 7: peak Vgd (V) | <= 1.6 | 1.21 | 1.10 | 1.10 | 1.33 | 1.33 |
| -10 dBm burst, code 7: lowest tank switch node (V) | >= -0.3 | -0.02 | -0.04 | -0.08 | -0.02 | -0.01 |
| -10 dBm burst, code 7: peak drain-bulk (V) | card 1.6, see text | 1.97 | 1.82 | 1.88 | 2.04 | 2.11 |
| -10 dBm burst, code 7: recovery to 1 dB (ns) | <= 1000 | 2.0 | 1.7 | 1.8 | 2.1 | 2.1 |
| -10 dBm burst, code 0: peak Vds of M1-M4, FC, clamp and tank (V) | <= 1.6 | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |
| -10 dBm burst, code 0: peak Vgs (V) | <= 1.6 | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |
| -10 dBm burst, code 0: peak Vgd (V) | <= 1.6 | 1.21 | 1.09 | 1.10 | 1.32 | 1.32 |
| -10 dBm burst, code 0: lowest tank switch node (V) | >= -0.3 | -0.01 | -0.02 | -0.01 | -0.01 | -0.01 |
| -10 dBm burst, code 0: peak drain-bulk (V) | card 1.6, see text | 1.77 | 1.59 | 1.63 | 1.85 | 1.91 |
| -10 dBm burst, code 0: recovery to 1 dB (ns) | <= 1000 | 2.2 | 2.0 | 2.0 | 2.2 | 2.2 |
| -10 dBm burst, code 7, TUNE 0: peak Vds of M1-M4, FC, clamp and tank (V) | <= 1.6 | 1.41 | 1.29 | 1.39 | 1.51 | 1.56 |
| -10 dBm burst, code 7, TUNE 0: peak Vgs (V) | <= 1.6 | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |
| -10 dBm burst, code 7, TUNE 0: peak Vgd (V) | <= 1.6 | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |
| -10 dBm burst, code 7, TUNE 0: lowest tank switch node (V) | >= -0.3 | -0.03 | -0.05 | -0.08 | -0.05 | 0.02 |
| -10 dBm burst, code 7, TUNE 0: peak drain-bulk (V) | card 1.6, see text | 1.98 | 1.84 | 1.90 | 2.03 | 2.10 |
| -10 dBm burst, code 7, TUNE 0: recovery to 1 dB (ns) | <= 1000 | 1.7 | 1.7 | 1.7 | 1.6 | 1.6 |
<!-- end: corner table -->

Mismatch (ss_hot, 40 fixed seeds, extracted, same run): 40 of 40 samples meet S11 and the code-7
gain, and every step of every sample is positive, the least 0.39 dB.

Band tuning (the tune bench, same run): at code 7 the gain peak falls with every TUNE step, by at
most 2.21% of 2.44 GHz (ss_cold), and spans 11.6% (ff_hot) to 13.2% (ss_cold) from TUNE 0 to 7. At
every corner one TUNE code puts the peak within 0.50% of 2.44 GHz (TUNE 3 at the slow corners, 4 at
tt, 6 at the fast ones), where S21 at 2.44 GHz is at most 0.02 dB below, and up to 0.33 dB above,
the locked code's. At TUNE 0 and 7, S11 at 2.44 GHz is at most -13.1 dB on codes 0 and 7 and mu is
at least 1.038. The tank alone (signoff/lna_tank.toml) steps at least 63 fF a code and draws at most
10 nA in power-down. The tank costs about 1.5 dB of code-7 gain against the design without it (Ld
went from 3.6 to 2.28 nH, doc/failures, the tank-unit note).

A strong input (the strong benches, same run): with a -10 dBm burst at 2.45 GHz beside the -40 dBm
wanted tone, the peak Vds over M1 to M4, the fast-charge switch, the clamp and the tank's switches,
drivers and feeds is at most 1.50 V at code 7 (ff_cold), 1.32 V at code 0 and 1.56 V at code 7 with
TUNE 0 (ff_cold), against the sg13_lv card's 1.6 V, and the wanted tone is back within 1 dB less
than 2.3 ns after the burst at every corner. The tank's switch nodes stay above -0.08 V (ss_cold), so
their junctions are never forward biased by more than 80 mV. The D clamp's own |D - VDD| is at most
0.98 V (code 7, ff_cold). The peak drain-bulk voltage, up to 2.11 V, is printed beside the card's
VDB_MAX of 1.6 V and not judged, because that figure is the threshold of the models' safe-area check
and not a junction rating (the datasheet says why). `make absmax` gives the largest safe input
(doc/datasheet.rst, strong input).

The sequencer, same run: the logic bench (18 cases against a reference model, N_FC - 1 to N_FC + 3
cycles, PD during the count, 12 ns PD pulses in both clock phases, resets mid-count and from the
active state with CLK running and stopped) counts 0 failures and 0 gated-clock edges in sleep or
after the count, and the reset test counts 0 unknown outputs. The stock OpenROAD flow routes it with
no DRC, antenna or routing violation, and its least slack with a 5% derate is 0.14 ns (hold, fast).

The model (same run): its S21 is within 0.05 to 0.31 dB of the transistors on every code at tt, and
within 0.41 dB at every corner, and its gain peak per TUNE code within 0.29% of the transistors' at
tt. Its bias settling (the later of the VB1 path and the VCAS, VB3 and C_AUX path) agrees with the
transient within 9.2% at every corner, and sets N_FC = 6 at ss_cold (214.9 ns against the
transient's 197.0 ns, model/n_fc.txt), with 3.8 ns of margin there. Its IIP3 at code 7 reads
-3.3 dBm at tt against -2.7 dBm from the two-tone transistor run.

`signoff run` on signoff/lna_core.toml, signoff/lna_out.toml and signoff/lna_tank.toml in the same
run each end **SIGNOFF PASS**. DRC has no violation and LVS matches in all three. The core's S11 row
with the coils, lna_out and lna_tank around it is met at every corner, and its planted layout fault is
caught by LVS. lna_out's loss into 50 ohm at 2.4 GHz is 0.29 to 0.33 dB over the five corners against
its own limit of 1 dB. The tank alone steps at least 63 fF a TUNE code (ff_hot) against 50 fF, and
draws at most 9.6 nA in power-down (ff_hot) against 50 nA.

The per-code table at tt, from benches/sim_table.py (the script behind `make sim`) reading the tt
runs of the sp, noise, wake and wake_pulse benches of the same run:

```
gayal-front at tt (1.2 V, 27 C), the core, lna_out and lna_tank extracted; runs of `make sim`
code   S11 dB   S21 dB   NF dB    P mW
   0   -14.72     8.49    1.78    1.77
   1   -19.87    11.17    1.76    3.09
   2   -19.33    12.20    1.76    3.99
   3   -18.82    12.97    1.75    4.85
   4   -18.38    13.61    1.73    5.69
   5   -18.01    14.15    1.71    6.52
   6   -17.70    14.62    1.70    7.34
   7   -17.43    15.04    1.69    8.15
wake-up (from PD release to within 1 dB), from a long sleep and after a 12 ns PD pulse: 0.249 us, 0.141 us
settled gain at code 7 after wake-up: 15.09 dB, 15.09 dB
```

The corner crossings in doc/corner_crossings.rst (`make crossings`, extracted) were run before the
tank and the new Ld, and have not been run again.

## Commands

- `make sim`: the whole macro at typical (tt, 1.2 V, 27 C): S11, S21, NF and power per gain code, and
  the wake-up, as a table (the core, lna_out and lna_tank extracted). Its four benches (sp, noise,
  wake, wake_pulse) run side by side, and each is printed with its time as it ends.
- `make layout`: draws the core, the output match and the band-tuning tank, build/gds/lna_core.gds,
  build/gds/lna_out.gds and build/gds/lna_tank.gds, with the kit's PCells (`klayout -zz -r
  layout/lna_core.py`, `layout/lna_out.py` and `layout/lna_tank.py`); `make picture` renders
  doc/lna_core_layout.png, doc/lna_out_layout.png and doc/lna_tank_layout.png from them.
- `make flow`: the sequencer through the stock OpenROAD flow on ihp-sg13g2 (flow/run_flow.sh, under
  a minute), and its routed netlist as kit-cell SPICE, build/flow/wake_seq_cells.sp. The committed
  copy, ip/wake_seq_cells.sp, must equal it (signoff checks); after a change to the RTL or the flow,
  copy the built file over it.
- `make nfc`: the model bench at every corner, then model/n_fc.txt (generated), the N_FC that the
  bias settling needs; rtl/wake_seq.sv must carry the same value (a pytest case checks).
- `make iip3`: the model's IIP3 on every gain code at tt, against the stretch target.
- `make touchstone`: one .s2p file a gain code in build/touchstone, the extracted core at tt (both
  read one run of the model bench at tt, `make model-tt`).
- `make nf-schematic`: the noise bench on the schematic at every corner (build/nf_schematic), for the
  datasheet's guaranteed NF.
- `make absmax`: the strong-input bench over burst levels from -10 to +2 dBm at the code and corner of
  the last whole run that come nearest to a device limit (build/absmax/absmax.txt).
- `make datasheet`: the datasheet's tables and plots (doc/datasheet/, generated) and the corner
  table of this README from the last whole `signoff run signoff/gayal_front.toml`, with the two
  targets above.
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
| ip/ | one block a file, hand-written SPICE: lna_rf, lna_bias, lna_dac (drawn as lna_core), lna_out (drawn), lna_tank (drawn), lna_core, gayal_front, gayal_front_ms (parents), coils (lumped coil model); wake_seq_cells.sp, the sequencer's routed netlist (generated by the flow) |
| layout/ | klayout.db scripts, one a block (lna_rf, lna_bias, lna_dac) and lna_core.py, which places and wires them; lna_out.py (the output match); lna_tank.py (the band-tuning tank); rule_check.py (LU.b and wide-metal spacing); snapshot.py (the pictures) |
| rtl/ | wake_seq.sv, the wake-up sequencer |
| tb/ | the sequencer's self-checking bench and its reset test (Icarus), and run_logic.sh, the command bench "logic" |
| flow/ | the sequencer in the stock OpenROAD flow: config.mk, wake_seq.sdc, run_flow.sh, report.py (the command bench "flow"), write_spice.py (the kit-cell netlist) |
| model/ | the Python model: lna.py (the equations), blocks.py and extract.py (block simulations and the parameter file), parameters.py, bench.py (the command bench "model"), n_fc.py (N_FC, with its output n_fc.txt), touchstone.py, datasheet.py |
| benches/ | the ngspice decks (sp, tune, noise, stab, wake, wake_pulse, wake_code1, codestep, pd, iip3, strong, strong_code0 and strong_tune0, clamp, out_loss for lna_out alone and tank for lna_tank alone), their fixtures, crossings.toml, measure.py (the figures computed in code), sim_table.py (the table of `make sim`) and absmax.py (`make absmax`) |
| signoff/ | gayal_front.toml (the macro), lna_core.toml (the drawn core), lna_out.toml (the drawn output match), lna_tank.toml (the drawn band-tuning tank), gayal_front.limits.toml (the locked specification table, a byte-equal copy), pending |
| tests/ | pytest: test_model.py, test_measure.py, test_rule_check.py, test_absmax.py, test_wake_seq_cosim.py; cases/ (test inputs written here), faults/ (planted faults, applied by signoff to a copy) |
| doc/ | datasheet.rst (with its generated tables and plots in datasheet/), design_review.rst (the review table), corner_crossings.rst, failures/ (a note for each design failure met), the layout pictures |

Five planted faults are built (six entries, since one is caught twice), each a slip a designer could make: Ls typed a decade too large in the
macro top (caught by the S11 row), the bit-1 DAC unit sized as the bit-0 unit in schematic and layout
alike (caught twice, by the transistors' gain-step row and by the model's least gain step), a drain
line of the DAC array drawn one unit short (caught by LVS), the D clamp's gates tied to VDD in
schematic and layout alike (caught by the clamp's own DC row, clamp_current, at every corner), and an off-by-one in the
sequencer's count (caught by the logic bench).

## Interface

RFIN from a 50 ohm port through the off-chip Lg (10.8 nH ±2%, Q 30 or better); RFOUT into 50 ohm. A
coil 5% low fails the S11 limit at the fast, hot corner on code 0 (S-parameter runs of the extracted
macro at TUNE 4 with Lg scaled, apart from the benches, which hold Lg at 10.8 nH). IREF takes 50 uA
from the user's PMOS mirror (power counts it; PD opens its path). PD, G2..G0, TUNE2..0, CLK (32 MHz) and RST_N are
CMOS at the supply's levels. PD high is sleep. CLK may run or stop while PD is high; it must run from PD's fall,
and from RST_N's rise with PD low, for at least N_FC + 3 = 9 cycles (a reset is treated as sleep and
runs the count again). Gain codes and TUNE codes can change while the macro is awake. TUNE 4 centres
the gain peak at 2.44 GHz at tt and is the code at which every locked row is judged; at the slow
corners TUNE 3 and at the fast corners TUNE 6 comes nearest (the tuning table in the datasheet).
doc/datasheet.rst has the pin table and the timing.

## Open items

`signoff/pending` holds one part not built yet, the bias-code search driven by measured gain
(`gain_search`). Every configuration in signoff/ otherwise ends SIGNOFF PASS in the run of the
Results section.

CI time: `taskset -c 0,1 bash .ci/run` on a clean clone of commit 7514021 with an empty HOME, pinned
to two cores as on the smallest machine of this project, ended SIGNOFF PASS on every configuration in
65.3 minutes with 126.2 CPU-minutes of user and system time (2026-12-25), against 90 minutes and
150 CPU-minutes; the spec runs of gayal_front took 60 minutes of it, the planted faults 3. The
longest run, iip3, took 259 s, under a third of signoff's 30-minute time-out. The project's own aim
of 30 minutes is not met on two cores. Each deck's record ends where its rows stop reading
(doc/failures/two-core-run-time.md, with the figures before and after).

The coils are lumped L-R models with the specified Q at 2.4 GHz only (what that leaves out is
written in ip/coils.sp).
