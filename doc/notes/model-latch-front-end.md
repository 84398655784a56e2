# Model: the sampler on the latch input, and training on that eye

The model's sampler used to decide on the pad eye. The first demux12 decides on rx_replica's output,
which limits, has hysteresis and delays each edge by an amount that depends on the bits before it, so
the eye that the latch sees is narrower than the pad's and its centre lies elsewhere (design review
R34, R43). The model now holds that front end, and its figures at the latch input follow from it.

## The front end

Each lane has a comparator on its pad voltage plus offset, trim and noise. It goes high when the input
at rx_amp's output (rx_gain times the pad-referred input) rises past a band and low when it falls
past minus that band. The band is latch_sens_mv in a UI across which the victim's bit changes, the
input that rx_replica needs to turn within a bit, and latch_hyst_mv, its static hysteresis, in every
other UI, so a balanced line settles as before (model-sampler-hysteresis.md). Every change reaches
the latch input after front_delay_ps less far_data_ps, taken from a table by the edge's sense and the
run of equal bits before it (one, two, three or more). The sampler returns the latch input's state at
the far clock's instant, which the deskew code and jitter move as before. The far-path run keeps the
clock's polarity from pad to demux12 (typ), so the model's rising edge, the forwarded clock's rising
crossing, is the demux12's rising crossing as well.

The comparator reads the pad every fourth step of the pulse (spu / 4 a UI) and reads every step only
across a coarse step whose end lies past its threshold. A window that no pulse can carry past the
threshold (a steady bit that the comparator already holds, a quiet line) is not read at all. A
pulse shorter than a quarter UI that returns before the coarse step's end is therefore not seen.

The table comes from a pattern that the pulse run's victim sends after its pulses (model-extraction.md).
At typ (schematic, 127 PRBS7 bits, an earlier build of the run) it read 664, 675 and 676 ps for rising
edges after one, two and three or more zeros and 665, 674 and 675 ps for falling edges, with 2.4 ps
rms about the table. The pad's crossings in that run spread by 0.1 ps and rx_amp's output's by 0.3 ps,
against 20 ps at the demux12 input, so the spread comes from rx_replica. A table over the run length
alone leaves 2.4 ps rms, two runs (the last and the one before it) 1.5 ps and the next run as well
0.4 ps, but with 43 entries for 63 edges. The run length alone was kept.

## Attempts

| attempt | what was tried | what the run showed | kept |
|---|---|---|---|
| 1 | table from 8 lead bits and 127 PRBS7 bits at full rate and 40 at half rate after the pulses | 2.4 ps rms (typ); the two pulse runs took 137 CPU s against 64 without the pattern (typ, loaded machine) | no, cost |
| 2 | data through rx_amp and rx_replica into the far-path run's demux12, both modes, for the table and the centring in one run | the half-rate deskew table moved by up to 13.5 ps against the run without data and fell between codes 8 and 9 (typ), which the parameter file's check refuses; on a bias block of its own, or on a second demux12 on its own leaf, it still moved by up to 13.3 and 13.6 ps | no |
| 3 | 4 lead bits and 64 PRBS7 bits (32 at half rate) after the pulses; centring composed from the far-path run's delays to each clock edge and the pattern's latch-input phase | see the results | yes |

In attempt 2 the data moved the clock through the shared tree and the channel, which the lane does as
well, but the deskew table takes one rising and one falling edge a code, so it cannot average that
out. The centring tables of attempt 3 use the same edges as the deskew table and the latch input's
edges of the pulse run's pattern, both referred to the pad (model-extraction.md).

## Run time of the model

A window read at every step made training on the model take 101 CPU s in Verilator at typ, against
4.6 s before. Coarse steps brought it to 21 s and the quiet windows to the figure in the results.
The logic bench (`python -m tb.run`, 18 cases and the reset test, model/params/typ.txt) took 114.6
CPU s on commit 90f5675 against 70.4 s on commit f7e0926, each on its own parameter file. Its C++
built at -O1 took 124.6 s. At -O1 tb_train took 71.6 CPU s to build and 3.2 s to train at typ,
against 16.8 s to train at -O0, so the benches stay at -O0.

In Verilator an assignment pattern of function results to a module's int array inside an automatic
function (`window_kind = '{VICTIM, left_kind(lane), right_kind(lane)}`) gave wrong pulse kinds, and
the self-test's lanes carried errors on about a third of their bits, while Icarus was right. Three
separate assignments fixed it.

## Training on the latch input's eye

The deskew search keeps rule C (logic-deskew-flat-eye.md, attempt 3): the mean of the early ends of
the two sides' highest windows, rounded down. This is centring attempt 1; attempts 2 and 3 follow
the section on half rate. The eye at the latch input narrows about its crossing
centre only at low thresholds, where it is far wider than the codes' reach. Near the top it lies
late of that centre, as the pad's does, because a rising edge creeps to its top level long after it
has crossed zero while a falling edge leaves the top at once. The search sees only the top.

Every threshold that the search judged on the model (rule C with a display of each judgement, logic
of this branch, parameter files made by model/extract.py in this branch at each corner, schematic):

| threshold | typ, above and below | slow, above and below |
|---|---|---|
| 2 to 14 | every code | every code |
| 17 | every code | codes 2 to 15 |
| 20 | every code | codes 5 to 15, 4 to 15 |
| 23 | every code, 1 to 15 | codes 12 to 15, 9 to 15 |
| 24 | codes 5 to 15, 4 to 15 | none, 12 to 15 |
| 25 | none | none |

At typ the window collapses from all 16 codes to none within two thresholds (16 mV at the pad), and
where it starts at 24 is set by a few mV of the top's ripple. At slow it shrinks over nine thresholds
and its early end runs from code 2 to 12 while the crossing centre sits near code 7. No rule on the
top windows alone finds the crossing centre at both corners: at typ it lies 0.7 codes after the
early end of the top window, at slow 5 codes before it.

| rule | typ | slow |
|---|---|---|
| C, early ends | 4 (-12.9, -13.0) | 12 (+74.9, +69.1) |
| middles (band latch_hyst_mv) | 8 (+32.0, +33.5) | 11 (+59.7, +55.2) |
| mean of C's point and the middles (band latch_hyst_mv) | | 9 (+30.1, +30.4) |
| early ends plus four codes | 8 (+32.0, +33.5) | past code 15 |

Each cell gives the full-rate code and, in parentheses, the rising and falling clock edge against
the latch input's eye centre in ps from the far-path and pulse runs (centre_rise_ps, centre_fall_ps).
Two rules were run on a build whose comparator band was latch_hyst_mv throughout, where C gave code 1
at typ (-47 ps) and 7 at slow (+4.0, -0.6 ps). The band at latch_sens_mv across a bit change, which
rx_replica needs to turn within a bit, moved C to the codes in the table. C gave code
4 at fast_hot (-0.6, -0.6 ps) and 7 at slow_cold (+13.3, +5.0 ps). The lane of commit f7e0926 sampled
75.2 ps late at slow on the code that C found on the earlier model, so the model's slow miss of the
same size is expected on transistors too.

A search that centres at every corner needs an edge of the eye within the codes' reach. The
crossings lie half a UI (200 ps) from the centre and the reach is 172 ps at typ, so the search would
have to move the sampling instant by about half a UI during the search, for example by forwarding
the I clock instead of the Q clock from the near die while the deskew phase runs, which turns the
windows into failing windows around the crossings. That is a change of the near die's cells and logic.

## Half rate

The half-rate search now ends on the full-rate code when the full-rate set is trained (an input of
deskew_search driven by far_top), and still judges every lane at half rate. The far-path and pulse
runs put the half-rate crossing centre 1.2 codes (typ), 1.4 (slow), 3.4 (fast_hot) and -0.2
(slow_cold) above the full-rate one, interpolated between codes. With the half-rate code equal to the
full-rate code that C finds, the half-rate edges sit -33.7 and -27.3 ps (typ, code 4), +65.7 and
+63.4 ps (slow, 12), -29.7 and -24.9 ps (fast_hot, 4) and +10.8 and -0.9 ps (slow_cold, 7) from
their eye centre. One code more would give -16.5 and -20.3 ps at typ, but +25.2 ps at slow_cold. The
half-rate tables come from the same single edge a code as the full-rate ones, and
tx_clock_offset_ps is taken at full rate for both modes, which the half-rate figures inherit.

## Centring on the crossings, attempts 2 and 3

Both attempts were judged on the same runs. `make model CORNER=...` at typ, slow, slow_cold,
fast_hot and fast on commit 350a8ad (rule C, and tb_train printing every window that the search judges) gave
the parameter files, the windows and C's figures. All figures come from the model and its block runs
on the schematic cells, none from the transistor lane. Each cell gives the full-rate code and the
rising and falling edge against the latch input's eye centre (centre_rise_ps, centre_fall_ps).

| corner | crossing centre, code | C (attempt 1) | C, half rate | attempt 2 | attempt 3 | attempt 3, half rate |
|---|---|---|---|---|---|---|
| typ | 5.0 | 4 (-11.0, -11.0) | 4 (-29.2, -27.3) | C's code | 5 (+0.5, +0.6) | 6 (-0.9, +3.1) |
| slow | 6.6 | 10 (+45.7, +45.9) | 10 (+31.8, +33.2) | 2 (-68) | 7 (+3.4, +3.6) | 8 (+2.2, -0.4) |
| slow_cold | 6.2 | 7 (+10.9, +11.0) | 7 (+14.5, +4.1) | 0 (-98) | 6 (-6.0, -5.8) | 6 (-6.4, -8.9) |
| fast_hot | 3.9 | 4 (+1.1, +1.2) | 4 (-24.5, -21.3) | C's code | 4 (+1.1, +1.2) | 6 (-2.7, -0.2) |
| fast | 3.8 | 4 (+1.4, +1.5) | 4 (-0.7, -0.1) | C's code | 4 (+1.4, +1.5) | 3 (-7.1, -4.4) |
| logic bench, main run | 5 | 4 | | C's code | 5 | 6 |
| eye_shift_plus60 | 3 | 2 | | C's code | 3 | |
| eye_shift_minus60 | 13 | 12 | | 14 | 13 | |

The crossing centre is interpolated in the block runs' centring table (the logic bench's cases use
the code nearest their clock_error). Attempt 2's single figure is the mean of both edges from the
same table.

### Attempt 2: the early ends extrapolated

The early end of each side's window was taken at every threshold where it lies inside the reach
(codes 1 to 15), a line was drawn through the two lowest such thresholds and carried down to
threshold 0, and the two sides' estimates of the data crossing were averaged. The code is that
crossing plus half a UI, taken as 17.4 codes from the typ deskew table because the logic has no other
measure of a code. The rule was replayed on the windows that the search printed. The thresholds
that the search visits do not depend on the rule, so the replay gives the code that the rule would
choose. It was not built into the logic.

At typ, fast_hot, fast and in two of the logic bench's runs only one threshold (24) has an early end inside
the reach, so there is nothing to extrapolate and C's code stands. At slow the line through
thresholds 17 and 20 (codes 2 and 5) puts the crossing 15 codes before code 0, where the rising
edge steepens towards zero, and the code lands 68 ps early. At slow_cold the only two points are
the top's (23 and 24), which give a slope of the ripple and not of the edge. The rule was dropped.

The windows themselves show why no rule on them can work. With the typ eye 60 ps early
(eye_shift_minus60), the early ends run 2, 4 and 3, 9 and 8, and 13 and 12 at thresholds 17, 20,
23 and 24, and the crossing centre is at code 13. At slow they run 2, 5, and 11 and 9 at 17, 20 and
23, and the crossing centre is at code 6.6. The windows differ by two codes and one threshold at the
top, while the centres differ by six codes. At slow the crossings spread over 66 ps against 30 ps at
typ and the rising edge takes longer to reach the top, so the top starts further after the crossing
centre. The late side of the eye, which would tell the two apart, lies past code 15 in both cases.

### Attempt 3: a crossing search with the clock moved by a quarter period

A search sees the crossings when the sampling instant is moved by half a UI while it runs. Both of
the demux12's clock edges sample, so a quarter of the clock period either way does it, at both
rates. Then every lane passes on the codes whose instant lies before every crossing of its line or
after every one, and fails on those among the crossings. The middle of the failing run shared by the
lanes is where the clock sits at the crossings' midpoint, so the same code without the shift is at
the eye centre. The latch input's edges in the model's eye runs show how near that midpoint lies to
the crossings' mean, which the row measures. The midpoint of the earliest and latest crossing lies
0.5 to 0.9 ps from the mean at every corner (C's codes).

The model's cells have no such shift, so attempt 3 ran on a copy of commit 350a8ad with four changes
that were not committed. The model's sampler moved half a UI earlier while dac_coarse was asserted
(the search's phase). The search judged both sides at threshold 0 only and ended on the middle of the
failing run of the common windows, rounded down. It waited 12 words instead of 2 at code 0, because with 2 the
first code of every pass failed on every lane at every corner after the jump from code 15 (or 8)
across the crossings. The half-rate search no longer ended on the full-rate code.
`python -m model.run --corner CORNER --params FILE` on each corner's parameter file gave the figures
in the table, with margin_ui rising from 0.768 to 0.822 at typ and from 0.508 to 0.719 at slow. The
logic bench (`python -m tb.run`, the same copy) passed 17 of 18 cases. It found codes 13 and 3 in the
two eye-shift runs, exactly their centre codes, and missed half_speed only, whose check expects the
half-rate code to equal the full-rate one (6 against 5 in that run).

On the model copy, whose shift is exactly half a UI, attempt 3 meets the row at all five corners and
at both rates, with every edge within 9 ps of its centre. It needs a shift of the far clock by a quarter period during the deskew phase that the cells do not
have, for example the near die forwarding its I clock instead of its Q clock, or a switched delay in
the far die's clock path. A switched delay would move with the corner, while the quarter period is
exact as far as the clock's quadrature is, and any error of the shift adds to the centring error one
for one. It also needs the failing run to lie between codes 0 and 15 with both ends inside. The logic
keeps rule C until the cells provide the shift.

## Results

`make model CORNER=typ` and `make model CORNER=slow` on commit 7b7556e (its notes uncommitted), on the
schematic cells; every figure comes from the model and its block runs, none from the transistor lane.

| figure | typ | slow |
|---|---|---|
| deskew_code, deskew_code_half | 4, 4 | 12, 12 |
| front_delay_ps, rising after 1, 2, 3+ | 659.8, 671.7, 673.4 | 849.7, 888.1, 891.5 |
| front_delay_ps, falling after 1, 2, 3+ | 661.5, 672.0, 672.1 | 850.5, 887.5, 889.1 |
| rms about the table, full and half rate (ps) | 2.69, 0.63 | 5.67, 2.23 |
| latch_centre_ps | -3.5 | -0.2 |
| centre_rise_ps, centre_fall_ps (model) | -13.0, -12.9 | +71.7, +71.9 |
| block_centre_rise_ps, block_centre_fall_ps | -12.9, -13.0 | +74.9, +69.1 |
| centre_half_rise_ps, centre_half_fall_ps | -33.7, -27.3 | +65.7, +63.4 |
| latch margins, early and late, rising edge (ps) | 170.8, 196.8 | 237.3, 94.2 |
| latch margins, early and late, falling edge (ps) | 170.4, 199.6 | 238.1, 96.7 |
| margin_ui | 0.758 | 0.377 |
| model_eye_height_mv, model_eye_width_ui | 522.9, 0.953 | 534.3, 0.938 |
| wake_word_clocks | 28 | 31 |
| train_cpu_s | 16.8 | 19.4 |
| cpu_s (bench, with its block runs) | 336 | 315 |

The model bench of commit f7e0926 (its logic and model, parameter files made by its own block runs,
run from a copy of that commit on the same machine within the same half hour) gave codes 5 and 8 at typ and 11
and 10 at slow, margin_ui 0.804 and 0.526, wake_word_clocks 28 and 31, train_cpu_s 3.9 and 4.7 and
cpu_s 259 and 274, of which its block runs took 218 and 215 CPU s. The machine was loaded by other
runs throughout, so the CPU figures move by tens of seconds from run to run.

At slow the model's eye at the latch input spans 331 ps between its worst edges (0.83 UI), against
0.72 UI in the lane of commit f7e0926, so the model's margin of 0.377 UI at code 12 is still above the
0.24 UI that the lane's eye leaves at code 11 with the same jitter. The lane's crossings spread over
112 ps there, the model's over about 70 ps. The front end's table holds 42 ps of that spread at slow
and 14 ps at typ; crosstalk adds the rest in the model, and the lane has its driver's and its
clock's effects on top.
