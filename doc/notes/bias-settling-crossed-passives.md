# bias: power-up settling with slow transistors and bcs resistors

The crossed corner ss_bcs (ss transistors with bcs rsil and cmim, 1.14 V, 125 C, iref_scale 1.1)
puts VBN at its highest of every run, 0.506 V, because the short replica resistor asks each unit for
more current while the slow NMOS needs more gate voltage to carry it. There the bias block settles
to 1 % in 33.9 ns from the supply ramp and in 30.3 ns on the lane's branch behind lane_gate, over the
30 ns that the wake budget takes (benches/bias.sp, schematic, run by tools/crossed.py). settle_ns
(29.7 ns) and settle_half_ns (23.1 ns) stay inside it.

| corner | vbn_v | settle_powerup_ns | settle_ns | settle_half_ns | settle_lane_ns |
|---|---|---|---|---|---|
| ss_bcs | 0.506 | **33.9** | 29.7 | 23.1 | **30.3** |
| sf | 0.455 | 24.3 | 13.6 | 20.1 | 14.6 |
| ff_wcs | 0.443 | 8.7 | 8.7 | 15.6 | 8.8 |
| fs | 0.401 | 15.6 | 18.6 | 21.6 | 18.6 |
| ff_low_hot | 0.394 | 12.3 | 22.3 | 18.5 | 22.6 |

The longest settling goes with the highest VBN on the slowest devices, which fits the follower
boost's gate-source voltage running out as VBN rises (doc/notes/bias-wake.md). The locked slow
corner already takes 30.3 ns from power-up in that note. The mechanism is not confirmed by a run of
its own, and the block is left to its owner, so no fix is made here.
