# Lane deck: operating point

The operating point of the whole lane deck does not converge by Newton, gmin stepping or source
stepping, with SPARSE or KLU. The first lane therefore started from zero (`uic`) with the supplies
ramped in 1 ns, and spent about 25 ns of transient (55 ns at slow_cold) on the bias settling, at the
full cost of a running lane because the clocks ran from the start.

The deck now finds its operating point with ngspice's transient operating point (`optran`), with the
clocks parked at their common mode, RST holding both dividers and RESET_B holding the word
flip-flops, so that nothing toggles. Two traps were met on the way:

- `optran` in ngspice 45 reads its times with `strtod`, so `100p` is read as 100. Plain exponents
  (`2e-9`) must be used.
- Its supply ramp is `0.5 (1 - cos(pi t / ramp))` with no stop at the ramp time, so the sources keep
  cycling. With a 1 ns ramp and a 60 ns run the sources ended the run at zero and jumped to their
  values at the first time point, which left VBN at 0.39 V against 0.475 V at typ. The ramp must last
  exactly as long as the run. Over 100 ns the bias still lagged (VBN 0.452 V and 14.2 mA in the TX
  lane against 17.6 mA), because the bias loop slews slowly into the lane's tail-gate capacitance.

With a 1 us ramp in steps of at most 2 ns, VBN at the operating point is within 0.2 mV of the bias
block's own operating point at typ and slow_cold, the supply currents are flat from the first
nanosecond, and the operating point costs about 2,300 iterations (about 40 CPU s at typ). Steps of
10 ns saved a third of that on the first C1 netlist but failed at the first time point once the CML
CK625 tree came in, at its first step of 100 ps.

RST is released at 3.1 ns and the near word clock first rises at 8.8 ns.
