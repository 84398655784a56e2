# bias: settling with a whole die's load

benches/bias.sp now loads each die's bias with every tail of the slice, counted from the cells.

| die | on VBN | behind each of eight lane switches | units | local filter caps |
|---|---|---|---|---|
| near | two clk_rx_in, tx_itree, tx_ck625tree, tx_qbranch, mcml_div2, replica mcml_mux2, clock cml_predrv and cml_driver (400 units) | three mcml_mux2, cml_predrv, cml_driver (280 units) | 2,640 | 71.5 pF |
| far | fclk_amp, rx_ck1250tree, mcml_div2 (136 units) | rx_amp with its offset DAC, rx_replica, three demux12 (172 units) | 1,512 | 52.5 pF |

The near count is lower than the 3,160 units of the extraction's first count, which used the earlier
mcml_mux2 and cml_driver. Each group of alike cells is lumped into one rsil, one cap_cmim and one
transistor of all its units, so every cell's own filter time constant is kept. A unit's gate is
about 17 fF (typ and slow_cold, 0.47 V), so the near line carries about 45 pF of gates on top of its
local caps, the hold cap and the wire.

## Cause

On this load the block of the wake note took 35 ns at typ and 75 ns at slow from EN (near die, full
speed). Three things held it back.

- The follower runs from VDD, and near the end at slow_cold its gate has no drive left. It charged
  the line only to about 94 % of VBN.
- After the follower stopped, the amplifier finished alone. Its output mirrors carry about 300 uA
  each at balance, so the net drive near the end was only about 0.2 mA, and the loop's time constant
  on the whole die was about 20 ns.
- The replica read the line late. Its 22 kohm rsil string at HALF = 1, with the string's own
  capacitance, lagged VBN by about 3 ns, so any boost that ran close to the final current
  overshot by 8 % at HALF = 1.

## Fix

- The replica is two units on half the load. The string's resistance and its own capacitance both
  halve, so its lag falls by four.
- A PMOS trim boost finishes the charge. Its comparator watches the amplifier's tap against a tap
  of the copy string at 99.5 %, and the PMOS carries 240 times the share of that comparator's tail
  above 27 uA. It is strong far from the target, fades out within about 1 % of VBN and is off at
  balance. A PMOS keeps its drive at slow_cold, where the follower has none.
- The follower's comparator now watches the bottom of the replica load, so the follower stops at
  about three quarters of the current and leaves the end to the trim boost.
- The amplifier's input pair is four times wider and half as long, for more gm at the same tail.
- The hold cap is 20 pF behind 150 ohm, so the lightest line (the far clock path alone) stays damped
  with the faster loop.

In a first version the trim comparator drained into vddon. With EN low, its pair and the follower's
comparator formed a path from the PMOS's mirror node to VSS through xboff, so the PMOS stayed on,
held VBN at 0.45 to 0.52 V and drew 2.4 mA (slow_cold). xc2 now drains to VDD, and xbpoff holds the
mirror node at VDD while disabled.

## Results

Settling to 1 % in ns after EN (power-up: from the start of the supply ramp), benches/bias.sp on the
schematic. Near and far are each die's line at the block, and lane is a lane branch behind its
switch. The 4 % IREF step overshoots by at most 2.5 % on the near line and 0.1 % on the lightest.

| corner | near full | near half | near lane full, half | near power-up | far full | far half | far lane full, half | far power-up | supply, uA |
|---|---|---|---|---|---|---|---|---|---|
| typ | 14.0 | 17.5 | 14.3, 17.8 | 12.8 | 13.9 | 15.6 | 14.2, 15.8 | 12.4 | 879 |
| slow | 17.1 | 26.4 | 16.9, 26.8 | 12.9 | 17.8 | 23.5 | 18.1, 23.8 | 16.0 | 692 |
| slow_cold | 14.8 | 14.9 | 21.0, 14.8 | 13.2 | 13.5 | 13.6 | 17.6, 14.0 | 13.0 | 699 |
| fast | 12.5 | 13.7 | 12.7, 13.8 | 11.6 | 11.3 | 12.4 | 11.5, 12.6 | 10.3 | 1131 |
| fast_hot | 28.1 | 26.9 | 28.3, 27.1 | 23.0 | 26.6 | 23.4 | 26.7, 23.5 | 22.5 | 1112 |

The block draws 879 uA at typ against 768 uA before, for the second replica unit and the trim
comparator. fast_hot has the least margin. In a power-up run there the reference itself needs about 10 ns
(ref75 starts 0.17 V low, so the loop first aims about 40 % high), the follower overshoots VBN by
about 13 %, and the amplifier pulls the line back with only about 0.2 mA net.

## Distribution

Each cell's gate filter has a time constant of its own, R times its cap_cmim and its gates.

| cell | filter | time constant |
|---|---|---|
| mcml_latch, mcml_ckbuf, mcml_mux2 output, clk_rx_in, fclk_amp | 1 kohm, 0.15 to 0.43 pF | 0.5 to 0.6 ns |
| mcml_div2 reset | 1 kohm, 0.29 pF, 24 units | 0.7 ns |
| tx_itree, tx_ck625tree, tx_qbranch, rx_ck1250tree | 1 kohm, 0.2 to 0.4 pF, 32 to 60 units | 0.9 to 1.3 ns |
| cml_predrv | 1 kohm, 1.18 pF | 1.6 ns |
| cml_driver | 500 ohm, 1.18 pF, 100 units | 1.5 ns |
| rx_amp | 1 kohm, 0.15 pF, 14 units and the DAC's 124 stacked gates | about 3 ns |
| rx_replica | 1 kohm, 0.1 pF | 0.3 ns |

The tails follow VBN with these lags, and a lane branch follows the die's line through its
lane_gate, whose lag is about 1 ns at slow_cold. While the boost drives the line fast, the branches
lag it and take charge back when the boost stops, so the line dips slightly after the boost. This
is why settle_lane_ns runs a few ns behind settle_ns. A smaller resistor in the cells would shorten
the lags by at most 3 ns (rx_amp) and 1.5 ns elsewhere, but each filter was sized against its own
cell's kickback (the latch keeps 92 % of its tail at the clock crossing, and the predriver and driver
oscillated through VBN near 260 MHz without theirs), so the resistors stay as they are.
