# The stock clock tree put the sequencer's sleep current near 6 uA

- Seen: the sequencer's routed netlist of kit cells, in a scratch ngspice deck with PD high and CLK
  running at 32 MHz, drew 4.52 uA at tt and 5.77 uA at ff, 1.32 V, 85 C, against the 2 uA limit of
  the whole macro's power-down current.
- Cause: the stock flow built its clock tree from the CLK port, so buffers sat ahead of the clock
  gate (seven of them, with delay buffers padding the latch's branch to match). They toggle with
  CLK in sleep, although no flop behind the gate does.
- Fix: the tree is built on the gated clock alone (flow/config.mk, CTS_ARGS with -clk_nets gclk).
  The same deck then read 0.37 uA at tt and 0.70 uA at ff, 85 C; in the pd bench of the whole macro
  the sequencer's cells draw 0.33 to 0.73 uA over the corners and the macro 1.09 uA at ff_hot
  (clean-clone CI run of 2c369cb, extracted core). What is left at every corner is the clock power
  of the gate's own latch and AND, which CLK still reaches.
