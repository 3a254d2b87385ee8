# Tank switches left on in power-down: gate tunnelling over the PD budget

- Seen: `signoff run signoff/lna_tank.toml`, first run on the extracted tank, tank bench: with PD
  high the current into VDD was 0.118 uA at ff_hot and 0.049 uA at ff_cold with TUNE 7, against
  0.011 uA with TUNE 0 and a limit of 0.05 uA. At tt it was 0.011 uA with TUNE 7.
- Cause: each driver B was a plain inverter of tk, so PD did not reach the switches. With TUNE 7
  all three switches (308 um of 0.13 um gate) sat with their gates at VDD, and their gate tunnelling
  current flowed from VDD through driver B and the 50 kohm gate resistors. It barely depends on
  temperature and rises steeply with the ff oxide and 1.32 V, which is why ff_cold failed nearly
  as badly as ff_hot.
- Fix: driver B is a NOR of tk and PD (series PMOS with PD at the output, a second NMOS on PD), so
  PD turns every switch off. Tank bench on the extracted tank after the fix: 0.0096 uA (TUNE 0) and
  0.0090 uA (TUNE 7) at ff_hot, 0.0003 uA or less at tt. The switches now turn on only after PD
  falls. That was not simulated; 50 kohm against the largest switch's gate, roughly 0.15 pF, is a
  time constant under 10 ns, well inside the wake-up.
