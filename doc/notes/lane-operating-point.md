# Lane deck: no operating point

The operating point of the whole lane deck did not converge at typ: gmin stepping, source stepping
and ngspice's transient operating point all failed (with SPARSE and with KLU), with singular-matrix
warnings on tail-gate nodes of the demux latches. Each block's own bench converges, so the cause is
the size of the deck and its many bistable latches, not one cell.

The lane now starts from zero (`uic`) with the supplies, EN and IREF ramped in the first nanosecond,
as a power-up. The bias blocks settle within about 22 ns, RST holds both dividers until 24.7 ns, and
the bit compare starts at 40 ns. This costs about 25 ns of transient that an operating point would
have saved.
