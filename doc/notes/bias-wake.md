# bias: settling within 30 ns

With the tail gating moved to the bias block, each die's VBN carries every tail and every cell's
local filter cap. The near die of the lane bench puts 1,284 units and about 21 pF of local caps on
it, some 55 pF with the hold cap and wire. The first bias with HALF took 37 ns at typ and 54 ns at
slow_cold to settle to 1 % after EN (benches/bias.sp, schematic). Two things held it back.

- The follower boost runs from VDD, so at slow_cold (1.14 V, VBN near 0.55 V) its gate-source
  voltage fell to its threshold well before the replica reached three quarters of its current.
- After the boost stopped, the amplifier slewed the line at about 80 uA, and its loop took a time
  constant of 10 to 14 ns to close the last 6 %.

The follower is now 24 um, the amplifier's output mirrors are six times their diodes with short
devices (the long NMOS mirror had put a pole near 70 MHz), and its tail is 120 uA. The boost
stops at 86 % of the current instead of 75 %, taken from a tap at seven eighths of the replica load
that HALF scales with the rest. A higher amplifier gain made the lightest line (only the far die's
clock path, 200 units) ring with 45 % overshoot on a 4 % IREF step, so the hold cap now sits behind
300 ohm, which gives 3 to 24 % over the five corners. The block draws 0.77 mA at typ, against
0.44 mA before.

| corner | settle_ns | settle_half_ns | settle_lane_ns | settle_powerup_ns |
|---|---|---|---|---|
| typ | 9.6 | 13.7 | 9.2 | 14.6 |
| slow | 23.6 | 23.1 | 24.2 | 30.3 |
| slow_cold | 21.0 | 17.8 | 24.6 | 23.6 |
| fast | 9.5 | 14.3 | 9.7 | 8.5 |
| fast_hot | 20.4 | 22.7 | 20.6 | 15.1 |

These come from benches/bias.sp on the schematic. settle_half_ns follows a HALF change made with EN
low, settle_lane_ns is the lane's branch behind lane_gate, and settle_powerup_ns is counted from the
start of a 1 ns supply ramp with EN and IREF rising with it.

A whole near die with eight data lanes carries about 3,160 units and 75 pF of local caps. On that
load the same block takes 71 ns at slow and 55 ns at slow_cold (a variant of benches/bias.sp with
the lane groups scaled by eight), so the wake budget holds only for the lane bench's load. The block was
reworked for a whole die's load afterwards (see the note on settling with a whole die's load).
