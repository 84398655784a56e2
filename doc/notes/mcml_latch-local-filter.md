# mcml_latch: local gate filter

The tail now hangs on VBN through 1 kohm with a local cap, in place of the gate switches. With a
0.3 pF cap the latch kept 90.6 % of its tail current at the clock crossing at slow_cold, against
91.3 % with the old switched gates, because the clock-rate kick through the tail's gate-drain
capacitance is held by the cap alone. 0.43 pF gives 91.6 % (0.6 pF gave 92.3 %), and the value of the
resistor made no difference between 500 ohm and 1 kohm (benches/latch_tail.sp, slow_cold,
schematic). The cap is kept at 0.43 pF because every latch's cap also loads the bias line.
