# The wake bench did not finish in 30 minutes on the extracted core

- Seen: the one wake deck (three wake-ups over 4.0 us, 20 ps or 40 ps steps) on the extracted core
  at tt did not finish within signoff's 30 minutes a run (two scratch runs, 20 ps and 40 ps, both
  stopped by the time-out). On the schematic it had taken about 6 minutes with M1-M4 on the RF card
  and about 4 minutes before.
- Cause: signoff simulates each extracted RF finger as its own device on the RF card, with its
  non-quasi-static charge and gate resistor nodes: 159 such devices in place of 16. A profile of the
  first 60 ns (ngspice `rusage all`) gave about 11 ms a time point, a third of it in factoring with
  the default sparse solver, and 22 ps a step on average, set by the truncation error rather than
  the 40 ps limit.
- Fix: KLU in the transient decks (40% faster over the same 20 ns), and the three wake-ups as three
  decks that signoff runs side by side: wake (from a long sleep, 1.3 us), wake_pulse (a 12 ns PD
  pulse while awake, 1.8 us) and wake_code1 (from a long sleep at code 1, 1.3 us). The two new ones
  are judged by rows of the project's own configuration at the limit of wake_settle. At tt, extracted:
  wake 8.3 minutes, wake_code1 8.0 minutes.
- Later: with the model, the flow and the sequencer's cells in the pd deck, CI on a clean clone took
  44 minutes (2026-12-24), the spec check 40 of them, against an aim of 30. The three wake decks
  were 10,800 of the 16,700 CPU-seconds. The wake-up from a long sleep and the one after a PD pulse
  went back into one deck, wake (2.0 us: a first window of 0.7 us, then the pulse and a 1.2 us
  window), which drops the separate long-sleep run. Loosening the integration instead (reltol 3e-3)
  cut the time points by 36% but moved the tt wake-up from 0.249 to 0.149 us and the gain by
  0.16 dB, so it was not taken; trtol 20 changed nothing.
- Again, after band tuning: CI on a clean clone ended SIGNOFF FAIL after 85 minutes, every row met
  and every fault caught, because the five wake runs (the 2.0 us deck) had not finished within
  signoff's 30 minutes. The wake run at tt alone had taken 1577 s, 26 of its 30 minutes. Timed
  again here, the same deck took 850 s of CPU at tt.
- Cause: the tone, not the 40 ps limit, sets the step (about 22 ps), and it ran through the whole
  deck, sleep included, with windows of 0.7 and 1.2 us whose figures are read in their last 100 ns.
- Fix: the tone starts 20 ns before each release (bench_wake.sp, t_tone), and the record starts
  there too. Each wake-up is a deck of its own with a 0.5 us window: wake (long sleep), wake_pulse
  (the 12 ns PD pulse, row wake_pulse_settle with the limit of wake_settle, review R7) and
  wake_code1. wake_pulse starts awake from the operating point, with RST_N rising at 20 ns so that
  FC opens at 255 ns, and its pulse at 300-312 ns sits in the clock phase of the old 800-812 ns.
  Cut from the old records, windows of 0.5, 0.7 and 1.2 us read the same settling times and gains
  at tt and ss_cold, while 0.35 us read the gain at ss_cold 0.02 dB high. Since a window now ends
  well short of the 1 us limit, a wake-up still outside 1 dB at its window's end fails the run
  (benches/measure.py) instead of reading as the whole window. Trap at reltol 1e-3 and KLU stay.
  The two-tone deck iip3, then the longest run left, stops at 100 ns in place of 160 ns, so that
  it reads one 50 ns period after 50 ns in place of two.
- Times, CPU seconds of `signoff sim ... --corner tt` (user time of signoff and ngspice), with up
  to two other runs of this work and other workers' runs on the machine, extracted core:

| run | before | after |
|---|---|---|
| wake (before: both wake-ups at code 7) | 850 | 215 |
| wake_pulse | (in wake) | 258 |
| wake_code1 | 503 | 211 |
| codestep | 314 | 313 |
| iip3 (before 160 ns, after 100 ns) | 481 | 386 |
| strong, strong_code0 | not timed | 173, 181 |
| pd, model, sp, tune, noise, stab | not timed | 127, 69, 32, 31, 21, 8 |

  The machine was shared, and a run's CPU seconds moved with its load: iip3 took 3.0 s a
  simulated ns before and 3.9 after with the same step. IIP3 read -2.687 dBm before and after, and
  the two-tone gain 15.158 dB.

- The figures before and after (after: also with FC through the sequencer's output buffer), tt and
  ss_cold, extracted:

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| settle_us, long sleep | 0.2487 | 0.2489 | 0.1841 | 0.1841 |
| gain_db, long sleep | 15.1946 | 15.1945 | 15.0560 | 15.0565 |
| settle_us after the 12 ns pulse | 0.2242 | 0.1413 | 0.1158 | 0.1157 |
| gain_db after the 12 ns pulse | 15.1896 | 15.1950 | 15.0615 | 15.0559 |
| settle_us at code 1 | 0.1439 | 0.1438 | 0.1737 | 0.1737 |
| gain_c1_db at code 1 | 11.3731 | 11.3726 | 11.1402 | 11.1405 |

- The settling time after the pulse moved at tt because the gain with FC closed sits 0.99 dB below
  the settled gain with about 0.02 dB of clock ripple: a ripple dip then crosses the 1 dB line
  until FC opens, or not, on a few thousandths of a dB. After the old deck's first wake-up the gain
  settled 0.005 dB lower than from the operating point, and the old deck read 0.224 us (FC's
  opening) where the new one reads 0.141 us (the bias settling). The envelopes of the two runs agree within
  0.005 dB over the whole window. At ss_cold the old deck's state read 0.006 dB higher after the
  pulse, and both runs read the bias settling. The wake-up from a long sleep reads FC's opening in
  both.
- At ff_hot, whose wake-ups are the slowest in the corner table, the new decks read 0.250 us from a
  long sleep, 0.226 us after the pulse and 0.250 us at code 1 (FC's opening each time), in 239 to
  263 s of CPU, each well inside its 0.5 us window. No old run at ff_hot was made to set beside them.
