# mcml_ckbuf: smaller tail and a higher clock common mode

The local clock buffer was cut from 24 to 16 units to save current, with every resistor scaled so
the swing stayed the same. Its edges then slowed, and the latch tails sagged further at the clock
crossing: at slow_cold the latch kept 85.8 % of its tail there with 16 units, 82.0 % with 12 and
79.5 % with 8, against 91.6 % with 24 (benches/latch_tail.sp at 1.25 GHz, schematic). The rate does
not help, because a slow crossing approaches the static case: at 625 MHz the figures were 91.2 %
with 24 units, 84.2 % with 16 and 78.4 % with 12. The buffer's common-mode resistor is now shortened
by 60 mV worth at full current, which lifts the clock common mode to 0.79 V at slow_cold (0.87 V at
typ). With 16 units the latch then keeps 91.5 % at 1.25 GHz and 90.5 % at 625 MHz at slow_cold, and
the tail top at the data crossing rises as well (0.216 V against 0.198 V). This puts the clock
common mode above the 0.70 to 0.75 V planned. 8 units at 625 MHz gave 85.0 %, so every 2:1 and
demux12 cell keeps 16 units whatever its rate.

mcml_div2 drives two latches, half the load of a 2:1 cell, so its buffer has 12 units (with 8 the
divider stopped dividing at fast_hot in benches/div2.sp). The selector of
mcml_mux2 went from 16 to 12 units (917 ohm loads), and its eye at 2.5 Gb/s into the predriver stayed
between 0.97 and 1.10 V over the five corners (benches/mux2.sp).
