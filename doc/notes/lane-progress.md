# Lane and model benches: progress on standard error

`make lane` at typ ran for about 16 minutes in a fresh clone and printed nothing until its figures.
The lane and model benches now print each stage on standard error as it starts:

| line | printed by |
|---|---|
| `model: block runs at CORNER` | model/run.py, before the extraction |
| `extract: NAME` | model/extract.py, before each block run (pulse full, rxdac, latch, farpath half and the others) |
| `model: building the training testbench`, `model: training on the model` | model/run.py |
| `model: eye run, BITS bits at deskew code N, offset code M` | model/run.py, once for the pad eye and once for the latch margins |
| `lane: transistor deck at deskew code N, ...` | lane/run.py, before each operating-point ramp that is tried |
| `lane: T ns simulated of STOP` | lane/run.py, every 10 ns of simulated time |

The simulated time comes from ngspice's own progress lines (` Reference value : ...`, ended by a
carriage return), read from its standard output through a pipe while the one ngspice process runs.
The kit's start-up file and signoff's both set `norefvalue`, which turns these lines off, and an
`unset` in the deck does not turn them back on. A hand run therefore writes its start-up file
without `norefvalue`. Under signoff the stage lines appear but the simulated time does not.

signoff reads standard output and standard error of a command bench as one log, takes every
`name = number` line as a figure and fails the bench on a line that starts with `Error`. No
progress line holds an equals sign or starts with an error word, and a new one must not either.
