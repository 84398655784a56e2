# bias: settling with the tails of eight lanes

The extraction's bias run (model/decks/bias.sp) loads each die's bias block with the tail units of
the whole slice, counted from the netlist: 3,160 units and about 70 pF of local filter caps on the
near die, spread over eight lane branches behind their lane_gate cells, and the same arrangement on the
far die (2,756 units). With that load VBN reaches 90 % of its final value in about 25 ns but then creeps, and it
stays within 1 % only 110 ns (near) and 85 ns (far) after EN at typ, 139 ns and 111 ns at slow_cold
(schematic). The wake budget allows 30 ns.

Cause: the start-up follower charges the line until the replica reaches three quarters of its current,
and the amplifier then finishes the last part alone, which is slow on about 130 pF. benches/bias.sp
carries the near die of the lane bench (one data lane, 1,284 units), so it does not see this.

Fix (for the bias block's owner): size the boost and the amplifier's output for the slice's whole
load, or let the follower run closer to the final current. The model takes the measured settling
time as it is.
