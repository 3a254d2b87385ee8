# CI did not land on a two-core machine

- Seen: a clean clone of dc9d85d with an empty HOME ran `.ci/run` in 3272 s on an idle 8-core
  machine, with 300 CPU-minutes of user and system time; the spec runs of gayal_front summed 16,150
  run-seconds. Pinned to two cores (`taskset -c 0,1`, which signoff follows), the same clone had
  not finished gayal_front's corner runs after 120 minutes, CI's limit (review finding V5).
- Cause: the records ran far past the point where their rows stop reading, and some decks solved
  the same thing more than once:
  - codestep ran 1.5 us with the tone from 0 for a slowest settling of 0.15 us;
  - the strong decks ran to 200 ns for a recovery of about 2 ns after a burst that ends at 77 ns;
  - the wake decks had 0.5 us windows and the tone from 20 ns before a release at 100 ns;
  - the sp deck solved an `op` and two one-point `sp` runs a code, each `sp` with its own operating
    point, and re-read the netlist for each code (`alterparam` and `reset`); the model's macro run
    solved the same three, and its bias and aux runs an `op` beside each `ac`;
  - the pd deck averaged the second microsecond of a 2 us transient; iip3 read its 50 ns period
    after 50 ns;
  - the clamp fault was caught only by strong_tune0's Vds row at ff_cold, so it reran that deck
    at the five corners (about 15 minutes).
- Fix, every row, corner, sample count and planted fault kept:
  - codestep: two windows of 0.35 us, the tone and the saved record from 5 ns (12 periods) before
    the first step (0.73 us in all). A step still outside 0.1 dB at its window's end fails the run,
    so a step slower than the window fails rather than reading short.
  - strong, strong_code0, strong_tune0 (bench_strong.sp): the burst from 15 ns, 20 ns earlier, which
    is 48 periods of the wanted tone and 49 of the burst, so both meet it at the same phase as
    before; the record ends at 80 ns, 23 ns after the burst. benches/measure.py reads the gain before
    the burst from 10 ns (5 ns at least) and after it over the last 10 ns (gain_after_db, printed,
    not judged).
  - wake, wake_code1: the release at 37.5 ns (after RST_N rises at 20 ns, 1.25 ns after a rising
    CLK edge as before), a window of 0.4 us; wake_pulse: its window 0.4 us. In all three the tone
    starts 5 ns (12 periods) before the release. A window of 0.35 us had read the gain at ss_cold
    0.02 dB high (wake-run-time note), so 0.4 us stays.
  - sp: one `sp lin 3 2.3165e9 2.4835e9` a code (2.4 GHz and the upper band edge among its points)
    with `.options keepopinfo klu`; the power comes from the operating point that the sweep keeps;
    the code pins are set by `alter`. A mismatch sample at ss_hot read the same figures with `alter`
    as with `alterparam` and `reset`, so a reset does not draw the mismatch again. The model's macro
    run reads its 2.4 GHz figures from point 16 of its 33-point sweep (a pytest case checks that the
    point is 2.4 GHz) and its operating point from the sweep's; the bias and aux runs read DC from
    each `ac`'s kept operating point.
  - pd: a 0.5 us transient averaged over 0.25-0.5 us, 8 whole CLK periods. iip3: read after 30 ns,
    the record to 80 ns. tune and stab: KLU.
  - the clamp: a DC deck, benches/clamp.sp, with the core asleep and D swept 0 to 1 V above VDD,
    and a row clamp_current (at least 5 mA at 0.8 V, every corner); the clamp fault now fails it in
    a few seconds a corner. The DAC faults and the clamp fault rebuild only lna_core's GDS.
  - `make sim` runs its four benches side by side and prints each with its time as it ends.
- Tried and not taken (scratch copies, extracted core):
  - The wake decks' step is about 22 ps, against the 40 ps limit, because ngspice sets trtol to 1 in
    any deck with XSPICE 'A' devices (each run's log says "Reducing trtol to 1 for xspice 'A'
    devices"), which is also why trtol 20 changed nothing in the wake-run-time note. With the 'A'
    devices taken out of a scratch copy the step was the 40 ps limit. `set xtrtol=7` halved the run
    time, but moved the gain by up to 0.23 dB (wake at tt, ss_cold, ff_hot) and the tt settling from 0.249
    to 0.151 us; `set xtrtol=2` moved the gain at ss_cold by 0.07 dB. Not taken.
  - codestep with a 50 ps step limit: the gains moved by 0.17-0.34 dB and the settling by up to
    3.7 ns (tt, ss_cold). Not taken.
  - KLU in iip3 (gear, reltol 1e-4): 'timestep too small' at the first step (tt). Not taken.
  - `rshunt=1e12` to spare the sp deck's gmin stepping: the gmin stepping stayed and the run took
    five times as long (tt). Not taken.

## Times

CPU seconds (user) of `signoff sim signoff/gayal_front.toml BENCH --corner C --samples 0`, before
(dc9d85d) and after (the decks as committed), extracted core: at tt, at the corner that was slowest
in the first two-core CI run of this work (where two tied, one of them) and at a few others, with up
to seven such runs side by side on an 8-core machine (scratch run folders of this work). A run's
CPU seconds moved with the load by up to about a quarter, so read each pair, not the columns against
each other:

| deck | corner | before (s) | after (s) |
|---|---|---|---|
| sp | tt | 43 | 12 |
| sp | ss_cold | 59 | 13 |
| sp | ss_hot | 42 | 9 |
| model | tt | 299 | 140 |
| model | ss_cold | 405 | 205 |
| codestep | tt | 349 | 193 |
| codestep | ss_cold | 350 | 194 |
| codestep | ff_hot | 403 | 190 |
| wake | tt | 284 | 224 |
| wake | ss_cold | 285 | 228 |
| wake_pulse | tt | 324 | 267 |
| wake_pulse | ss_hot | 352 | 270 |
| wake_code1 | tt | 282 | 197 |
| wake_code1 | ss_hot | 302 | 222 |
| strong | tt | 209 | 113 |
| strong | ff_cold | 209 | 100 |
| strong_code0 | tt | 222 | 120 |
| strong_code0 | ss_cold | 272 | 167 |
| strong_tune0 | tt | 217 | 133 |
| strong_tune0 | ff_cold | 212 | 114 |
| pd | tt | 143 | 62 |
| pd | ss_cold | 196 | 59 |
| pd | ff_hot | 142 | 49 |
| tune | tt | 38 | 28 |
| tune | ss_cold | 46 | 25 |
| stab | tt | 9 | 6 |
| stab | ss_cold | 9 | 7 |
| iip3 | tt | 389 | 273 |

## Figures before and after

The same runs. Settling times are read from an envelope averaged over 4 periods of the tone
(1.7 ns); the datasheet prints gains to 0.01 dB, IIP3 to 0.1 dB, Vds to 0.01 V and the sleep
current to 0.01 uA.

| deck | corner | figure | before | after |
|---|---|---|---|---|
| sp | tt | s11_c0_db | -14.7211 | -14.7211 |
| sp | tt | s11_c7_db | -17.4315 | -17.4315 |
| sp | tt | gain_c0_db | 8.48704 | 8.48704 |
| sp | tt | gain_c7_db | 15.038 | 15.038 |
| sp | tt | p_c7_mw | 8.15095 | 8.15095 |
| sp | ss_cold | s11_c0_db | -19.1555 | -19.1555 |
| sp | ss_cold | s11_c7_db | -17.4514 | -17.4514 |
| sp | ss_cold | gain_c0_db | 8.60679 | 8.60679 |
| sp | ss_cold | gain_c7_db | 14.9602 | 14.9602 |
| sp | ss_cold | p_c7_mw | 5.89723 | 5.89723 |
| sp | ss_hot | s11_c0_db | -16.7239 | -16.7239 |
| sp | ss_hot | s11_c7_db | -16.4411 | -16.4411 |
| sp | ss_hot | gain_c0_db | 8.04793 | 8.04793 |
| sp | ss_hot | gain_c7_db | 14.4513 | 14.4513 |
| sp | ss_hot | p_c7_mw | 6.40338 | 6.40338 |
| model | tt | gain_err_db | 0.05 | 0.05 |
| model | tt | model_gain_step_db | 2.721 | 2.721 |
| model | tt | settle_err_pct | 1 | 1 |
| model | tt | nfc_margin_ns | 85 | 85 |
| model | ss_cold | gain_err_db | 0.066 | 0.066 |
| model | ss_cold | model_gain_step_db | 2.337 | 2.337 |
| model | ss_cold | settle_err_pct | 9.2 | 9.2 |
| model | ss_cold | nfc_margin_ns | 3.8 | 3.8 |
| codestep | tt | settle_fine_c7_c0_us | 0.11554 | 0.11554 |
| codestep | tt | settle_fine_c0_c7_us | 0.0847201 | 0.0846549 |
| codestep | tt | gain_c0_db | 8.73735 | 8.73658 |
| codestep | tt | gain_c7_db | 15.0489 | 15.0491 |
| codestep | ss_cold | settle_fine_c7_c0_us | 0.14722 | 0.145579 |
| codestep | ss_cold | settle_fine_c0_c7_us | 0.122845 | 0.12222 |
| codestep | ss_cold | gain_c0_db | 8.50404 | 8.50097 |
| codestep | ss_cold | gain_c7_db | 14.6633 | 14.6644 |
| codestep | ff_hot | settle_fine_c7_c0_us | 0.0905404 | 0.0905404 |
| codestep | ff_hot | settle_fine_c0_c7_us | 0.0632227 | 0.0631966 |
| codestep | ff_hot | gain_c0_db | 8.50164 | 8.50152 |
| codestep | ff_hot | gain_c7_db | 14.6825 | 14.6825 |
| wake | tt | settle_us | 0.248887 | 0.248887 |
| wake | tt | gain_db | 15.0887 | 15.089 |
| wake | ss_cold | settle_us | 0.184225 | 0.184264 |
| wake | ss_cold | gain_db | 14.8972 | 14.9022 |
| wake_pulse | tt | settle_us | 0.140723 | 0.140723 |
| wake_pulse | tt | gain_db | 15.0896 | 15.0894 |
| wake_pulse | ss_hot | settle_us | 0.091543 | 0.091543 |
| wake_pulse | ss_hot | gain_db | 14.3878 | 14.3878 |
| wake_code1 | tt | settle_c1_us | 0.143405 | 0.143418 |
| wake_code1 | tt | gain_c1_db | 11.2802 | 11.2806 |
| wake_code1 | ss_hot | settle_c1_us | 0.145879 | 0.145762 |
| wake_code1 | ss_hot | gain_c1_db | 10.5781 | 10.579 |
| strong | tt | vds_v | 1.36658 | 1.36655 |
| strong | tt | vgs_v | 1.20609 | 1.20608 |
| strong | tt | vgd_v | 1.21269 | 1.21269 |
| strong | tt | vdb_v | 1.9745 | 1.97455 |
| strong | tt | node_min_v | -0.0180952 | -0.0180889 |
| strong | tt | recovery_us | 0.00197266 | 0.00195964 |
| strong | ff_cold | vds_v | 1.49569 | 1.49579 |
| strong | ff_cold | vgs_v | 1.32418 | 1.32419 |
| strong | ff_cold | vgd_v | 1.32791 | 1.32791 |
| strong | ff_cold | vdb_v | 2.10841 | 2.10849 |
| strong | ff_cold | node_min_v | -0.0133932 | -0.0133977 |
| strong | ff_cold | recovery_us | 0.00212891 | 0.00211589 |
| strong_code0 | tt | vds_v | 1.20314 | 1.20314 |
| strong_code0 | tt | vgs_v | 1.20348 | 1.20348 |
| strong_code0 | tt | vgd_v | 1.20763 | 1.20764 |
| strong_code0 | tt | vdb_v | 1.76602 | 1.76593 |
| strong_code0 | tt | node_min_v | -0.0110014 | -0.0109936 |
| strong_code0 | tt | recovery_us | 0.00218099 | 0.00216797 |
| strong_code0 | ss_cold | vds_v | 1.08316 | 1.08316 |
| strong_code0 | ss_cold | vgs_v | 1.08432 | 1.08432 |
| strong_code0 | ss_cold | vgd_v | 1.10395 | 1.10378 |
| strong_code0 | ss_cold | vdb_v | 1.6308 | 1.63081 |
| strong_code0 | ss_cold | node_min_v | -0.0144792 | -0.0144775 |
| strong_code0 | ss_cold | recovery_us | 0.00195964 | 0.00195964 |
| strong_tune0 | tt | vds_v | 1.41275 | 1.41404 |
| strong_tune0 | tt | vgs_v | 1.20051 | 1.20051 |
| strong_tune0 | tt | vgd_v | 1.20288 | 1.20287 |
| strong_tune0 | tt | vdb_v | 1.97893 | 1.97887 |
| strong_tune0 | tt | node_min_v | -0.0260559 | -0.0259836 |
| strong_tune0 | tt | recovery_us | 0.0016862 | 0.00167318 |
| strong_tune0 | ff_cold | vds_v | 1.56292 | 1.56407 |
| strong_tune0 | ff_cold | vgs_v | 1.32043 | 1.32043 |
| strong_tune0 | ff_cold | vgd_v | 1.32251 | 1.32251 |
| strong_tune0 | ff_cold | vdb_v | 2.09803 | 2.09867 |
| strong_tune0 | ff_cold | node_min_v | 0.0169937 | 0.0174596 |
| strong_tune0 | ff_cold | recovery_us | 0.00160807 | 0.00160807 |
| pd | tt | idd_ua | 0.382259 | 0.383189 |
| pd | ss_cold | idd_ua | 0.325318 | 0.327295 |
| pd | ff_hot | idd_ua | 1.1022 | 1.10405 |
| tune | tt | gain_centre_db | 15.0956 | 15.0956 |
| tune | tt | centre_pct | 0.0163429 | 0.0163431 |
| tune | ss_cold | gain_centre_db | 14.8374 | 14.8374 |
| tune | ss_cold | centre_pct | 0.17902 | 0.17902 |
| stab | tt | mu_min | 1.05229 | 1.05229 |
| stab | ss_cold | mu_min | 1.04757 | 1.04757 |
| iip3 | tt | iip3_c7_dbm | -2.68367 | -2.67068 |
| iip3 | tt | gain_2t_db | 15.0649 | 15.0649 |

- The largest moves: codestep's settling at ss_cold by 1.6 ns, under the envelope's 1.7 ns, and its
  gains by 0.003 dB; the strong decks' peaks by at most 1.3 mV (strong_tune0 Vds at tt, 1.4128 to
  1.4140 V; at ff_cold, the corner nearest the 1.6 V limit, 1.5629 to 1.5641 V) and node_min by
  0.5 mV; the wake gain at ss_cold by 0.005 dB (and at code 1 at ss_cold by 0.007 dB, a run with the
  tone still from 20 ns before the release), from the 0.4 us window; IIP3 by 0.013 dB; the sleep
  current up by 0.6% at ss_cold (0.3253 to 0.3273 uA: the shorter average reads high, if anything).
  The sp deck, the model, the tune and stab decks read the same figures to five digits.

## The whole run

`.ci/run` on a clean clone with an empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run`,
bash `time`), on this work's 8-core machine with nothing else running:

- commit 7514021 (2026-12-25): SIGNOFF PASS on gayal_front, lna_core, lna_out and lna_tank, every
  planted fault caught, signoff/pending holding only gain_search; 3917 s (65.3 minutes) and
  126.2 CPU-minutes of user and system time (123.5 user, 2.8 system). The spec runs of gayal_front
  took 3603 s and the planted faults 169 s. The longest run was iip3, 259 s.
- An earlier cut, commit 201622f (the codestep windows at 0.5 us, the strong records to 120 ns, the
  pd transient 1 us, iip3 and the sp deck's resets as before), ended SIGNOFF PASS in 5157 s
  (86 minutes) with 165.8 CPU-minutes, over the 150 aimed at, while other runs of this work used
  the machine's other six cores; a strong run alone on an idle core took the same CPU time as
  beside them (112.6 against 113.3 s).

Run-seconds of each bench (`run_seconds.py build/signoff/gayal_front/spec`, one ngspice thread a
run, summed over corners and samples): before, the 8-core run of dc9d85d; after, the two-core run
of 7514021.

| bench | runs | before (s) | after (s) | longest after (s) |
|---|---|---|---|---|
| sp (5 corners and 40 mismatch samples) | 45 | 2570 | 359 | 11 |
| model | 5 | 1882 | 693 | 183 |
| codestep | 5 | 1817 | 827 | 169 |
| wake | 5 | 1711 | 1046 | 227 |
| wake_pulse | 5 | 1664 | 1162 | 240 |
| wake_code1 | 5 | 1477 | 918 | 193 |
| strong, strong_code0, strong_tune0 | 15 | 3340 | 1442 | 120 |
| pd | 5 | 925 | 195 | 43 |
| iip3 | 1 | 350 | 259 | 259 |
| tune, noise, stab | 15 | 418 | 249 | 34 |
| clamp (new) | 5 | - | 16 | 4 |
| total | | 16,150 | 7168 | |

The 8-core run had eight simulations side by side; pinned to two cores each run took about 0.8 of
its 8-core seconds (the issue's reading), so about a third of the drop comes from the machine and
the rest from the decks, as the paired runs above show.
