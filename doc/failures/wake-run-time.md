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
