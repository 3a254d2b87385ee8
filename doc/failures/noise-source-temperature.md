# noise bench: the 290 K source resistor was at 317 K

- Seen: a lone 50 ohm resistor in a scratch ngspice 45 deck, .noise at -40, 27 and 85 C: with the
  instance parameter temp=16.85 its noise read as 317 K at every circuit temperature; with dtemp set
  to (16.85 C less the circuit temperature) it read 290.0 K. The noise bench had used temp=16.85, so
  its NF read high: 1.86 dB at code 7 at tt, against 1.59 dB once fixed (schematic, noise bench at tt).
- Cause: ngspice's resistor noise does not use the instance temperature as given (it behaves as if
  27 C were added); dtemp is applied as documented.
- Fix: after each reset the deck runs an op, reads the source resistor's temperature (@rs[temp],
  in C) and alters its dtemp to 16.85 C less that. The op is needed: before it, the temperature
  reads -273.15 C.
