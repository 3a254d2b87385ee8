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
