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

With a 1 us ramp, VBN at the operating point is within 0.2 mV of the bias block's own operating
point at typ and slow_cold, and the supply currents are flat from the first nanosecond. Two more
traps followed:

- The ramp scales independent sources only. The behavioural clock, aggressor and word sources stood
  at full level while the supplies were still near zero and drove the pads' diodes. Each of them is
  now multiplied by a 1 V source (ramp) that the ramp scales with the supplies.
- Steps of at most 2 ns converged at typ, slow and slow_cold, but the ramp failed at fast with a
  time step too small at the TX pad's diode, also with 1 ns steps. Steps of at most 0.5 ns converge
  at fast. The operating point then costs about 7,000 iterations (about 135 CPU s at fast), against
  about 2,300 (40 CPU s) with 2 ns steps.

RST is released at 3.1 ns and the near word clock first rises at 8.8 ns.

The bias blocks now settle within 30 ns at every corner, so the ramp no longer needs 1 us. Run by
hand on the lane decks of the sign-off run of commit 52a6f4d, stopped just after the operating point
(schematic, one thread each), a 200 ns ramp with 0.25 ns steps got through at every corner:

| corner | ramp, step | CPU s | far VBN, V | far IB, V |
|---|---|---|---|---|
| slow | 1 us, 0.5 ns (the sign-off run) | | 0.4615 | 0.4005 |
| slow | 200 ns, 0.25 ns | 78 | 0.4605 | 0.4019 |
| slow | 100 ns, 0.25 ns | 52 | 0.4579 | 0.4058 |
| fast_hot | 1 us, 0.125 ns (after two failed ramps) | more than 200 | 0.3927 | 0.5870 |
| fast_hot | 200 ns, 0.25 ns | 73 | 0.3925 | 0.5879 |

At typ, slow_cold and fast the 100 ns ramp also got through (45 to 52 CPU s) with VBN within 1.1 mV;
at slow it left VBN 3.6 mV low. The lane bench now ramps over 200 ns in 0.25 ns steps, then in
0.125 ns steps, and last over the old 1 us; it prints the step and the ramp it used (op_step_ps,
op_ramp_ns). Flip-flop and latch states and floating keeper and deskew-unit nodes differ between the
ramps, as the ramp leaves them; the clocks overwrite them before the compare window.
