# rxoffset: cost of a cold operating point

The first offset bench ran offset_cal's search as one operating point a decision. Every op, dc or
tran command in ngspice starts from a cold operating point, and with the bias block and the demux12
load each one took 400 to 500 iterations (about 0.7 s, and source stepping under mismatch). A first
deck with a binary-count code sweep and four input sweeps cost 12 s a sample. A DC sweep over the codes costs less per point, but a code step that collapses or
restores a DAC stack, and flips the held demux12 latches, still took 50 to 90 iterations, and about
20 without the load.

The bench therefore runs one schedule in one DC sweep: every code in Gray order at zero input (one
bit changes a step), then the input sweeps at codes 0, -31 and +31. The search reads its decisions
from the code steps, and a second sweep finds the null at the chosen code. The demux12 load is left
out, because its inputs take no current at DC (benches/rxamp.sp carries it), and `.options noopiter`
skips the direct Newton attempt that fails at every cold start. A run now costs about 1.5 CPU
seconds, and the 30 samples and five corners of the sign-off rows about 54 CPU seconds.
