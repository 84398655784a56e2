# bias: half-speed mode in the replica

With the tail gating taken out of the cells, HALF = 1 must halve every unit's current at the bias
block. The replica load gains a bypassed 8.25 kohm segment above the amplifier's tap and a bypassed
2.75 kohm segment below it, so the tap stays at three quarters of the load and the amplifier sets the
unit to 0.55 V over 22 kohm. The upper bypass sets the current when it is closed, so it is wide
(about 60 ohm) and the segment below it is shortened by that amount. The lower bypass only moves the
replica's bottom node and the boost threshold, which is also set at three quarters of the load in
both modes. IB comes from the reference's own copy string and does not change with HALF.

The replica unit's drain sits below a cascode whose gate is a quarter of dV below VDD, so it stays
near a latch tail node (0.22 V at full current and 0.28 V at half current, slow_cold) rather than at
VDD - 0.55 V. The current ratio between the modes is 0.49 to 0.52 on a probe unit held at 0.3 V
(benches/bias.sp, typ and slow_cold, schematic).
