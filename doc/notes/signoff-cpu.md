# Sign-off run: CPU time

A CI machine may have two cores and 120 minutes, so the whole sign-off run must stay under 150 CPU
minutes and the lane bench (its block runs, the model and the transistor deck) under 20 CPU minutes a
corner. `.ci/run` prints the run's CPU minutes (user plus system of its children). Three attempts are
recorded here; the figure stays in `signoff/pending` (key lane_cpu) until it is met.

## Attempt 1: the lane deck

The first lane deck cost 7.3 CPU s a simulated bit and 45 CPU minutes at typ. A settled start
(transient operating point), KLU, behavioural bench sources and change G's smaller cells brought it
to 2.7 CPU s a bit (lane-cpu.md). The whole sign-off run of commit 7dedb57 took 317 CPU minutes
(52 minutes on 8 cores), with 22 to 25 CPU minutes a lane corner.

## Attempt 2: the benches around the lane

CPU seconds of one run on this machine, one thread, with the machine shared, so single figures vary
by up to about 20 %.

| change | before | after |
|---|---|---|
| model bench: the eye testbench in Icarus, the training testbench's C++ at -O0 (typ) | 255 | 173 |
| logic bench in Verilator in place of Icarus (18 cases, parameter file given) | about 600 | 68 |
| bias bench: largest step 200 ps (typ) | 220 | 28 |
| deskew bench: largest step 10 ps outside the root run (typ) | 108 | about 50 |
| mux2half bench: largest step 25 ps (typ) | 41 | 21 |
| driver bench: largest step 20 ps (typ) | 24 | 11 |
| pulse block run: KLU (typ) | 51 | 34 |
| retiming rows measured on the lane's own waveforms, so muxtree, ser8to4, demux and des4to8 leave the run (a corner, typ) | about 450 to 550 | 0 |
| lane switch fault aimed at the bias bench in place of the model bench (a corner) | about 200 | about 28 |

One change went the other way. The sampler block run now measures the static hysteresis of the path
after rx_amp on a slow ramp (model-sampler-hysteresis.md), which adds about 80 CPU s to every
extraction, and the model, lane and logic benches and the faults make 23 of them a run.

The sign-off run of commit 52a6f4d (`.ci/run` in a fresh clone, empty HOME, 8 cores) took 208.8 CPU
minutes and 47 minutes, against 317 and 52 for commit 7dedb57. The lane bench took 20.6 to 28.1 CPU
minutes a corner in the run of commit 35e6128; at fast_hot two operating-point ramps failed before
the 0.125 ns step got through. The run is still over 150 CPU minutes, so the figure stays listed.
What remains is mostly the five lane decks (about 17 CPU minutes each), the 23 extractions of the
model, lane and logic benches and their faults (about 3.5 minutes each with the sampler's ramp), and
the centring bench (about 3.5 minutes a corner).
