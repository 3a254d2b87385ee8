# pd bench: the transient ran twice and the sequencer did not run at all

- Seen: pd bench at tt: 'mismatched XSPICE/co-simulator input counts: 3/0' and 'This VVP
  simulation has already run and can not be reused', with the .meas values undefined in .control.
- Cause: the deck had both a .tran card and a `run` in its .control section; in batch mode the
  transient ran once for the card, then again, and Icarus cannot restart a finished simulation.
- Fix: the transient and its measures live in .control only (`tran`, then `meas tran ...`).
