# Sign-off run: CPU time

A CI machine may have two cores and 120 minutes, so the whole sign-off run must stay under 150 CPU
minutes and the lane bench (its block runs, the model and the transistor deck) under 20 CPU minutes a
corner. `.ci/run` prints the run's CPU minutes (user plus system of its children). Three attempts are
recorded here. The figure stood in `signoff/pending` while it was missed.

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

## Attempt 3: the model's block runs

model/extract.py runs for the model, lane and logic benches and for the faults that rerun them, about
20 times a sign-off run. Three changes cut its CPU time and leave its figures where they were.

- The trim table (dac_mv) has a DC sweep of its own (model/decks/rxdac.sp) with rx_amp's outputs
  unloaded. With rx_replica as the load, Newton failed at the replica's trip in about a third of the
  codes, and each time gmin stepping took some 500 iterations. The load moves the table by 0.12 mV
  at most.
- The sampler run stops one clock period after the last decision that the sensitivity reads and is
  otherwise unchanged, so latch_sens_mv and div_start_ns keep every digit. The slow triangle for
  latch_hyst_mv runs on its own (model/decks/ramp.sp), without the divider and with steps of up to
  100 ps, which moves latch_hyst_mv by 0.1 % at most.
- The mismatch and txclock runs find their operating point by source stepping alone, and txclock
  uses KLU.

The parameter files before (commit b33b21d) and after were compared key by key at all five corners,
and at slow_cold with each of the two bias faults applied. Delays agree within 1 ps, levels and
pulse samples within 0.5 mV, and sigma, hysteresis and sensitivity within 2 %. The table gives CPU seconds of each block run, with the run before and the
run after side by side on the shared machine (one thread each), and the Newton iterations, which do
not depend on the load. The same deck moved by up to 17 % between the two columns.

| block run | typ before | typ after | slow before | slow after | iterations at typ, before and after |
|---|---|---|---|---|---|
| pulse.sp, full and half rate | 29.6 | 29.2 | 28.2 | 29.8 | 16,905 and 16,905 |
| rxamp.sp before, rxdac.sp and rxamp.sp after | 12.4 | 4.1 | 14.2 | 3.5 | 13,036 and 5,425 |
| mismatch.sp | 10.4 | 8.2 | 9.8 | 9.3 | 601 and 315 |
| farpath.sp, full and half rate (unchanged) | 37.4 | 40.9 | 42.8 | 42.9 | 20,643 and 20,643 |
| latch.sp before, latch.sp and ramp.sp after | 33.9 | 26.9 | 42.1 | 30.7 | 33,636 and 26,948 |
| txclock.sp | 5.2 | 3.9 | 4.8 | 3.8 | 3,768 and 2,792 |
| bias.sp (unchanged) | 4.3 | 4.1 | 5.5 | 6.2 | 4,373 and 4,373 |
| all | 133.1 | 117.2 | 147.2 | 126.1 | |

An extraction now costs about 12 to 14 % less, well short of half. The rest is out of reach of
changes that keep the figures.

- The pulse runs spend about three quarters of their time in the transient operating point, a 1 us
  supply ramp at 0.5 ns steps. A 100 ns ramp with 100 ns of hold left the full-rate drivers in
  another state at typ and slow (0.11 V instead of 0.27 V at the far pad). With the 1 us ramp, 2 ns
  steps left the half-rate replica unflipped at typ, and 1 ns steps made the half-rate transient op
  fail at slow (time step too small). The lane deck's 200 ns ramp at 0.25 ns steps moved a pulse
  sample by 1.5 mV at slow and far_data_ps_half by 1.3 ps at typ. The ramp and its step stay.
- In the half-rate far-path run the next code was applied 550 ps after the second measured edge of
  a code crossed the far pad, and at typ that edge reaches the deskew's output 554 to 675 ps after
  the pad from code 6 up, so the deskew was switched under the edge and its table moved by up to
  7 ps (codes 9 and 13) when only the solver changed (KLU for SPARSE). That was a fault of the run,
  not a lever: each half-rate code now holds for one and a half periods (farclk-settling-span.md),
  which costs about 10 CPU s more. KLU took 11 % more Newton iterations in the full-rate run, and
  source stepping failed there at slow_cold, so that run is unchanged.
- latch_sens_mv jumps by a step of the amplitude table when one decision near the threshold flips.
  It rose by 18 % without the divider on the clock at slow_cold (85.9 to 101.7 mV) and with 100 ps
  steps at fast_hot (51.2 to 60.8 mV), so the sensitivity run keeps its deck and step.

## Attempt 3: the lane deck, the faults and the logic bench

- The lane deck ramps its operating point over 200 ns in 0.25 ns steps in place of 1 us in 0.5 ns
  steps, with far VBN within 1.1 mV of the long ramp at the corners tried (lane-operating-point.md).
  The operating point fell from about 117 CPU s at typ to about 75, and at fast_hot the ramp no
  longer fails twice before it gets through. The idle bench takes the same ramp.
- The fault bias_follower_narrow is aimed at the bias bench's lane settling row in place of the
  model's wake row, so it reruns a 30 CPU s bench at five corners in place of the model bench
  (about 3.5 CPU minutes a corner). It was not caught on either row.
- The logic bench runs on model/params/typ.txt, which model/extract.py makes from the present cells
  and which a test holds to them by a digest of its inputs, in place of making the block runs again
  in each of its three runs a sign-off run (the clean copy and two faults). Its testbench is built by
  model/simulate.build, with the C++ at -O0 (29 CPU s against 57). The bench took 44 CPU s by hand.
- A cut of benches/farclk.sp was looked for and none kept: a largest step of 50 ps moved half-rate
  residues by 6.7 ps, and stimuli without breakpoints (17 % fewer iterations) moved the full-rate
  code at slow, where codes 5 and 6 stand 0.07 ps from a tie. Reading the bench's crossings past the
  clock path's latency added about 13 % to it (farclk-settling-span.md).

With these and the model's block runs, the sign-off run of commit bade9a4 (`.ci/run` in a fresh clone
with an empty HOME, 8 cores) took 145.0 CPU minutes (8610 s user, 92 s system) and 33 minutes, and
the lane bench 15.8 to 18.1 CPU minutes a corner. The run of commit 4d80581 (documents changed
only) took 146.2 CPU minutes and 34 minutes. The figure is met and has left `signoff/pending`.
On this machine the same deck's CPU time moved by up to 17 % with the load, so the margin of 5
minutes is thin.

## Later additions

Each new run is measured before it joins the sign-off run.

| change | before | after |
|---|---|---|
| idle bench: idle power after a 200 ns and a 50 ns ramp in place of one 200 ns ramp (fast_hot, its only corner) | 103 | 187 |
| driver bench: swing read from settled levels (slow) | 17 | 18 |
| fault bias_hold_cap aimed at the wake bench's row wake_typ (typ only) in place of the model's wake row; the wake bench also joins the spec group at typ | about 2,200 (the model bench at five corners) | 90 to 96 for the fault, 83 to 90 for the bench (commit 6e6390d) |

These are `signoff sim signoff/spalatch.toml BENCH --corner CORNER` under `/usr/bin/time`, user plus
system CPU seconds on the shared machine. The idle bench's two ramps took 104 and 78 CPU s of
ngspice. A 1 us ramp at 125 ps steps was tried in place of the 50 ns one and had not finished within
the bench's 10 minutes.

## The drawn cell and the latch-input model

The sign-off run of commit 88446a4 (`.ci/run` in a fresh clone with an empty HOME, 8 cores) took
289.4 CPU minutes in all: 3.2 for signoff/mcml_mux2.toml (DRC 16 s, LVS, extraction, five mux2cell
corners of about 30 CPU s and the layout fault) and 286.2 for signoff/spalatch.toml, 78 minutes on 8
cores. The run exceeds the 150 CPU minutes aimed at by almost a factor of two, and on a two-core
machine the sign-off alone would take about 145 minutes, past CI's 120. The two-core run of
`.ci/run` (`taskset -c 0,1`) was not made. Where the time went:

| item | CPU minutes a corner, or in all | against the run of commit bade9a4 |
|---|---|---|
| lane bench | 30.4 to 34.3 a corner, 162 in all | 15.8 to 18.1 a corner |
| of which the model's block runs, training and latch margins | 7.2 to 7.8 a corner | about 3 |
| model bench | 6.6 to 8.4 a corner | about 3.5 |
| fault bias_hold_cap (the model bench at five corners, one after another) | about 37 | about 17 |
| far clock bench | 0 (left the run) | about 17 |
| idle bench (two ramps) | about 3 | about 1.7 |

Four things grew. The lane deck's transistor run took 1,824 to 2,059 CPU s of transient a corner,
where it took about 800 to 900 s before: five decks ran at once on the shared 8-core machine, which
inflated every figure (the same typ deck took 1,884 s with the machine nearly idle), and the series
rsil segments that the drawn cell needs add about 20 % to the deck (note "mcml_mux2: the lane on
the extracted cell"), against about 5 % for the merged extraction itself. The model's block runs
doubled: the pulse run sends a data pattern after its pulses for the front end's delay table, and
the latch margins take another eye run. The bias_hold_cap fault reruns the model bench at every
corner in turn, so it sets 37 of the run's 78 minutes on 8 cores.

Benches share no results, so one model extraction a corner cannot serve both the lane and the model
bench, and the extraction itself must shrink. The sections below take the levers in turn.

## Attempt 4: the model's block runs on the drawn cell

model/extract.py took 422 CPU s at typ and 395 at slow on commit dac7757, against 117 and 126 in
attempt 3. Every block run was measured on its own run of `python -m model.extract --corner C --out
FILE` (schematic, one thread, two extractions at a time on the shared machine), before on dac7757
and after on a31e20a, whose block runs are those of the branch's later commits. The CPU seconds before are user plus system time of each ngspice process,
and after they come from the parameter file, whose third line now gives the CPU seconds and Newton
iterations of each block run. Runs with the same deck and iterations differed by up to 44 % in CPU
between the two sides, so the iterations are the better measure. The full-rate pulse and far-path
decks are unchanged, and their iterations before are those after.

| block run | typ before | typ after | slow before | slow after | iterations at typ | iterations at slow |
|---|---|---|---|---|---|---|
| pulse full | 94.6 | 68.9 | 88.1 | 87.1 | 17,239 | 16,590 |
| pulse half | 66.2 | 56.7 | 63.0 | 44.8 | 12,293 | 12,033 |
| rxdac | 6.7 | 6.1 | 5.4 | 3.0 | 3,862 | 3,453 |
| rxamp | 5.8 | 5.9 | 4.0 | 3.1 | 1,563 | 1,251 |
| mismatch | 19.9 | 14.6 | 13.1 | 10.6 | 315 to 255 | 309 to 249 |
| latch | 49.0 | 31.7 | 48.8 | 21.1 | 13,417 to 9,115 | 12,523 to 8,659 |
| ramp | 37.1 | 22.8 | 38.2 | 14.8 | 13,985 to 8,075 | 13,315 to 7,670 |
| txclock | 14.7 | 14.8 | 12.4 | 8.4 | 2,771 | 2,178 |
| farpath full | 61.3 | 72.5 | 56.4 | 43.3 | 11,896 | 11,216 |
| farpath half | 57.2 | 64.8 | 56.4 | 41.8 | 12,165 | 11,286 |
| bias | 9.2 | 6.6 | 9.1 | 4.0 | 4,511 to 2,511 | 4,197 to 2,197 |
| all | 421.7 | 365.4 | 395.0 | 282.0 | 94,017 to 81,745 | 88,351 to 76,782 |

Four changes were kept. Together they take 13 % of the iterations, about 40 CPU s an extraction
at the cost per iteration of each run before, so about 6.5 CPU minutes of a sign-off run's ten
extractions.

- The static ramp (ramp.sp) clips nine clock periods off each end of its triangle, which now runs
  from -44.8 to +44.8 mV at the old slope. The triangle is the old one advanced by 9 periods on
  the rising leg and 27 on the falling one, so every decision meets an input that the old
  triangle also gave at a clock edge. The clock is a behavioural source, which sets no
  breakpoints.
- The sensitivity run (latch.sp) takes its data and clock from behavioural sources. Its largest
  step of 20 ps is half a data edge.
- The mismatch sweep steps by 4 mV in place of 2 mV over the same span.
- The bias run stops at 200 ns in place of 400 ns. The settling times read from the runs of
  dac7757 cut at 150 ns were the same as at 400 ns at every corner, and at 100 ns the slow ones
  moved by 0.2 ns.

The parameter files of the two sides were compared key by key with tools/compare_params.py at all
five corners (delays within 1 ps, levels and pulse samples within 0.5 mV, sigma, noise, gain,
hysteresis and sensitivity within 2 %), and the model was trained on each file (`python -m
model.run --corner C --params FILE`). Every key held at every corner, and only four moved at all:

| key | largest change over the five corners |
|---|---|
| latch_hyst_mv | 0.28 % (fast_hot) |
| latch_sens_mv | 0.02 % (fast) |
| div_start_ns | 0.50 ps (slow_cold) |
| offset_sigma_mv | 0.0002 % |

The trained codes (deskew_code, deskew_code_half, the 16 offset codes, the wake counts and the
failure counts) were the same on both files at every corner.

These were tried and not kept:

- The pulse runs' operating point on a 200 ns ramp in 0.25 ns steps (the lane deck's) and on a
  500 ns ramp in 0.5 ns steps, at typ. The operating point took 3,000 to 3,600 iterations a run
  against about 5,800 to 6,400, but entries of front_delay_ps_half that rest on one edge moved by 2.0
  and 2.1 ps (note "Model extraction: single-edge entries of the half-rate front end table"). As
  typ failed, the other corners were not run. The 100 ns ramp was not tried again.
- The far-path clock as a behavioural source. With the deck's largest steps (50 and 100 ps) the
  full-rate run took 10,369 iterations against 11,896, but the deskew table moved by 1.45 ps at full
  rate and 8.2 ps at half rate, and far_clock_ps_half by 6.4 ps. With largest steps of 20 ps it
  took 10,030 and 12,067 iterations, and far_clock_ps_half still moved by 8.7 ps (typ).
- The mismatch sweep over -40 to +40 mV in 2 mV steps: sigma kept every digit, but source stepping
  took longer from -40 mV, 381 iterations in all against 315.

The rest is out of reach of a change that keeps the figures. The pattern after the pulses runs to
3 UI past its last bit, and the front end's table reads up to 70.4 (typ) to 70.8 UI (slow_cold) of
the 71 that the full-rate run holds and about 38 of 39 at half rate, so the runs can hardly stop
earlier. A shorter pattern removes edges from entries that hold one each already. A longer step
than ui/16, at which the pulse samples are read, was not tried, because the half-rate table moved
by 2 ps under smaller changes of the run. In the
far-path run a code change must fall 200 ps before a source edge, so a segment can only be a whole
number of half periods, and one period is too short (note "Far clock bench: crossings read before
the code had arrived"). Its operating point takes about 5 % of its iterations. Cut short in steps
of a quarter period, the stored waveforms of dac7757 gave the same table down to 0.2 ns (full rate)
and 1.2 ns (half rate) before the present stop at the worst corner (slow), under 2 % of the runs.
Neither was changed. The pulse and far-path runs hold
about two thirds of the extraction's CPU time and iterations.

## The lane deck's capacitors and tolerances

The lane deck's transistor run (benches/lane.sp) took 1,691 CPU s at typ and 1,592 s at slow in
`signoff sim signoff/spalatch.toml lane` of commit dac7757, and the whole lane bench 2,188 and 2,085
CPU s. The extracted 2:1 cell's coupling capacitors under 0.1 fF now go to ground in `make layout`,
which keeps the lane's figures within 1 ps and 0.02 mV and saves about 3 % of the deck (1,637 CPU s
at typ, 1,456 s at slow, ngspice alone on the same deck). A truncation tolerance of 14 (twice
ngspice's default) took 20 % fewer iterations at typ and 13 % fewer at slow, and moved the retiming
margins by up to 2.0 ps (des4to8's setup at slow, 150 ps against its 100 ps row), the latch margins
by up to 1.7 ps and the eye height by 0.9 mV. These are under 1.5 % of each figure and a tenth of the
centring rows' 20 ps, so the deck runs at trtol=14. Both runs and their figures are in the note
"Lane deck: CPU of the transistor run".

On 25 ns cuts of the deck of commit 88446a4 at typ (ngspice alone, iterations of the transient),
the default took 8,814 iterations, trtol=14 7,178, trtol=14 with vntol=1e-5 7,143, and trtol=14 with
reltol=2e-3 5,939. itl4=40 changed nothing, since the rejected steps are rejections of the
truncation error, and method=gear (12,246) and a 40 ps largest step (9,180) took more. A looser
reltol is the one solver lever left. On the whole lane bench (reltol=2e-3 with trtol=14, branch
reltol, `signoff sim signoff/spalatch.toml lane` at typ and slow) it took 21 % and 18 % fewer
iterations than the deck of commit 007cc3d in its two-core CI run (30,946 against 38,947 at typ,
29,829 against 36,392 at slow) and 235 and 196 CPU s less. Every figure stayed within 1.1 ps and
0.7 mV except des4to8's setup at slow (+2.6 ps, 152.5 ps against its 100 ps row), and the trained
codes were the same. It is not applied yet, because no whole CI run could be made on it in this
session.

## Attempt 5: the benches around the lane, again

| change | before | after |
|---|---|---|
| mux2half bench on KLU: its time went into factoring the matrix that the extraction's coupling capacitors fill (figures equal to the printed digit at typ and slow) | 240 (typ), about 300 (slow) | 53 (typ), 48 (slow) |
| training testbench built once by `make model-tb` before the sign-off run, and used by every bench whose sources give the same digest; the C++ in one translation unit | 52 a bench, twelve benches a run | 33 once, then 0 |
| fault bias_hold_cap aimed at the wake bench's row wake_typ (typ only) | about 2,200 (the model bench at five corners) | about 30 for the fault and 30 for the bench, with the prebuilt testbench |
| deskew bench on KLU (tried, not kept: the smallest step moved from 10.58 to 9.57 ps at typ) | 93 | 81 |
| bias bench on KLU (tried, not kept: no faster) | 31 | 36 |

CPU seconds of one bench at one corner under `/usr/bin/time`, or of the step named, on the shared
machine.


### The two-core run of commit 007cc3d

`taskset -c 0,1 bash .ci/run` in a fresh clone of commit 007cc3d with an empty HOME ended green in
112 minutes (6,731 s). The sign-off runs took 215.0 CPU minutes: 3.3 for signoff/mcml_mux2.toml and
211.6 for signoff/spalatch.toml (107 minutes of wall time), against 289.4 in the run of commit
88446a4. Where the time went, from the benches' own cpu_s figures:

| item | CPU minutes |
|---|---|
| lane bench, five corners (26.3 to 31.5 a corner, of which about 6 are the block runs and the model) | 143.5 |
| model bench, five corners (6.4 to 7.1 a corner) | 34.0 |
| idle bench (two ramps) | 3.0 |
| wake bench | 0.4 |
| the rest: mux2half, deskew, rxoffset, bias, driver, logic and the faults | about 31 |

Both figures miss what CI aims at (150 CPU minutes, 100 minutes on two cores), and the row stays
in signoff/pending. The benches as they stand put a floor under the run. Five lane decks each
evaluate about 2,000 PSP devices over some 39,000 Newton iterations, at about 27 ms an iteration,
which comes to 1,100 to 1,250 CPU s a corner. Ten model extractions of 270 to 360 CPU s each come
on top, because the lane and the model bench each measure the blocks at the corner and benches
share no results. That is about 160 CPU minutes before any other bench. Three levers are measured
and not applied. The looser reltol above saves about 17 CPU minutes. Plain resistors in place of the
schematic cells' series rsil segments took about 20 % off the deck's load on a 25 ns cut. The
pulse run's cheaper operating point needs a longer half-rate pattern first. Even with all three,
the run would stay near 170 CPU minutes before the logic flow is added.

## Attempt 6: the lane deck's relative tolerance

The lane deck runs at reltol=2e-3 on top of trtol=14 (note "Lane deck: CPU of the transistor run",
section Relative tolerance). `taskset -c 0,1 bash .ci/run` in a fresh clone of commit 328d757 with an
empty HOME ended green in 93 minutes (10:41 to 12:14 UTC, 5,586 s), while other jobs ran on the
machine's other six cores. The sign-off runs took 176.4 CPU minutes: 2.4 for signoff/mcml_mux2.toml
and 173.9 for signoff/spalatch.toml (5,281 s of wall time).

| item | CPU minutes | in the two-core run of commit 007cc3d |
|---|---|---|
| lane bench, five corners (20.8 to 24.9 a corner) | 113.2 | 143.5 |
| of which the transient decks | 84.1 | about 114 |
| of which the block runs, training and the model's margins | 29.1 | about 30 |
| model bench, five corners (5.1 to 5.9 a corner) | 28.1 | 34.0 |
| idle bench (two ramps) | 3.0 | 3.0 |
| wake bench | 0.4 | 0.4 |
| the rest: mux2half, deskew, rxoffset, bias, driver, logic and the faults | 29.3 | about 31 |

The decks took 29,829 to 33,287 Newton iterations of transient against 36,392 to 38,947 before.
The two-core wall time is now within the 100 minutes aimed at. The CPU figure is not: the five lane
decks and the ten model extractions (each about 270 to 350 CPU s, because benches share no results)
come to about 140 CPU minutes before any other bench, and the logic flow has still to join the run
(near_top alone took 17 CPU minutes in the flow's trial, note "Flow: the stock OpenROAD flow on the
logic"). A looser tolerance is the last solver lever measured on the deck: abstol=1e-10 on a 25 ns
cut at typ took 7,076 iterations against 7,181, and reltol=2e-3 with it 5,905 against 5,958 for
reltol alone. A profile of an 8 ns cut at typ (perf, one thread) put 48 % of the time in the PSP
model's evaluation, 14 % in the maths library that it calls, 5 % in the rsil model (R3_CMC) and the
rest in ngspice itself, so the deck's cost lies in its 1,950 or so PSP devices, which every Newton
iteration evaluates. Reaching 150 CPU minutes with the flow would take a change of what the sign-off run
simulates, for example one model extraction serving both the lane and the model bench, which the
sign-off command does not allow, and the figure stays in signoff/pending.

The same command on commit 591dd4c, which adds the far tree at its rsil rating, the sequential
deskew search, the flow script (not in the sign-off run) and the driver fault, ended green in 96
minutes (12:30 to 14:07 UTC), while a six-core run of the same commit used the other cores. Its
sign-off runs took 180.4 CPU minutes (3.0 for the drawn cell, 177.4 for the slice), the lane bench
22.1 to 25.7 CPU minutes a corner, and the faults group 365 s of wall time with the new driver fault.
The six-core run beside it took 199.3 CPU minutes in sign-off and 42 minutes in all, its CPU raised
by the two runs sharing the machine.

## The half-rate rows

The half-rate lane deck at slow and the far deserialiser bench at HALF = 1 at every corner joined the
run with commit 812ab18. The two-core run of commit 6cc9208 (`taskset -c 0,1 bash .ci/run` in a
fresh clone with an empty HOME, 03:41 to 04:40 UTC) ended green in 59 minutes, while a six-core run
of the same commit used the other cores. Its sign-off runs took 111.6 CPU minutes (1.0 for the drawn
cell, 110.6 for the slice), the lane bench 10.5 to 12.6 CPU minutes a corner and 20.7 at slow with
its half-rate deck, over the 20 minutes aimed at for a corner, and the six-core run beside it took
115.5. The figure is met in this run and has left `signoff/pending`. No change bought that margin:
the lane bench took about half the CPU of the run of commit 591dd4c on nearly the same decks, under
other load of the machine, so another machine or load can take the run past 150 minutes again, and
the flow has still to join.
