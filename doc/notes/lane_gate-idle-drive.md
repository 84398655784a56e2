# lane_gate: a floating lane branch in idle

The idle power at fast_hot moved with the operating point's ramp: 0.331 mW after a 1 us ramp in an
earlier sign-off run and 0.435 mW after the 200 ns ramp. In the lane deck each lane_gate takes its
die's EN, so in idle the switch is open. Its inverter ran from VBNI, the die's VBN, which the bias
block empties while EN is low. ENB then sat at VBNI, near VSS, so the pull-down XMoff had no gate
drive and the lane's branch of VBN (about 11 pF) kept whatever charge the ramp left on it.

Simulation confirmed it. The idle bench was run at fast_hot after two ramps, 200 ns and 50 ns. With
the old cell the near branch started the idle window at 38.3 mV after the 200 ns ramp and at 55.7 mV
after the 50 ns ramp (22.1 and 38.4 mV on the far branch). At 125 C the lane's tails conduct at that
gate voltage, so the near data lane's supply drew 0.265 mW after the short ramp. The two figures were
0.435 and 0.534 mW, 22.7 % apart.

The inverter now runs from VDD, which is present in idle. With EN low ENB is at VDD, so the pull-down
holds the branch at VSS and the PMOS switch is firmly off. With EN high ENB is at VSS as before, so
the switch works as it did. The cell gains a VDD port (VBNI EN VBN VDD VSS), and every instance must
pass it. After the change the branches start idle within 0.3 mV of VSS, and the idle power is
0.320 mW after both ramps (0.3198 and 0.3204 mW, 0.20 % apart).

The 1 us ramp with 125 ps steps was tried first as the second ramp, but its run had not finished
within the bench's 10 minutes. The bench therefore uses 200 ns and 50 ns, which cost 104 and 78 CPU
s. The idle bench as a whole went from 103 to 187 CPU s.

Bias settling with every lane switch closed did not move: settle_lane_ns stays at 21.0 ns at
slow_cold and 14.4 ns at typ, and no settling row moved by more than 0.01 ns. With the
switch tied to the die's EN in a variant of benches/bias.sp (not committed), ENB fell 4.3 ns after
EN at slow_cold, and every row stayed within 22.2 ns. A wider inverter NMOS (2 um) made ENB fall in
2.7 ns but did not shorten any settling row, so it stays at 0.5 um. The deliberate fault with
the switch at a tenth of its width still applies and is still caught, with settle_lane_ns at
110.8 ns at slow_cold.

Figures are from the schematic at fast_hot (idle) and slow_cold and typ (bias), from
`signoff sim signoff/spalatch.toml idle --corner fast_hot` and `signoff sim signoff/spalatch.toml
bias --corner slow_cold` (and typ). The old cell was run on commit f7e0926 with this change's idle
bench. The new cell was run on a copy of the commit that brings it, with the VDD port passed in
benches/bias.sp, benches/lane.sp, model/extract.py and the stand-in, which that commit leaves out.
