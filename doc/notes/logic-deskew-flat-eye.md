# Logic: the deskew search on the model's flat-topped eye

The coarse range that this note's search used existed only in the model and is gone; the search now
steps the offset code itself (deskew-coarse-range.md).

The search steps a coarse offset-DAC threshold outwards until the windows of passing codes close.
Up to attempt 3 it centred the clock on the window at the highest threshold where every lane still
had one, which finds the vertical peak of the eye. On the model's eye at typ that peak is not at the
eye's centre, and the eye's edges are out of the deskew's reach, so both eye-shift cases of the logic
bench missed. Attempts 1 and 2 were the two-threshold search of the design review (R8) and the coarse
range stepped outwards (second review, case 4). Attempt 3 takes the early end of the top window at
full rate and passes both cases.

The worst-case opening at the pad (main cursor less ISI and crosstalk, model/params/typ.txt) is:

| phase from the eye centre, ps | -160 | -120 | -80 | -40 | 0 | +40 | +80 | +120 | +140 | +160 |
|---|---|---|---|---|---|---|---|---|---|---|
| opening, mV | 127 | 218 | 241 | 250 | 254 | 256 | 256 | 257 | 247 | 186 |

Between -40 and +120 ps it varies by 7 mV, less than one coarse DAC step (about 8 mV at the pad), and
it peaks after the centre. At half its height the eye is about 330 ps wide, about twice the
deskew's 172 ps.

| case | codes reach, ps from the centre | centre code | centring ended at |
|---|---|---|---|
| nominal (logic bench main run) | -62 to +110 | 5 | 10 |
| eye_shift_plus60 | -32 to +141 | 3 | 8 |
| eye_shift_minus60 | -152 to +21 | 13 | 15 |

With the eye 60 ps early, the peak (+20 to +120 ps) lies past the last code, and centring ended on
code 15. With it 60 ps late, every code up to +141 ps passes up to the top, and the windows at the top
are set by a few mV of ripple. Below the top, the window's edges lie beyond the reach on one side at
least, so the result depends on where the ripple of the top puts the last window, and it lands near
the centre only where that happens to be. A search that finds the eye's centre in every case needs an
edge of the eye within reach: the data transitions lie half a UI (200 ps) from the centre, so the
deskew would have to reach 200 ps beyond wherever the centre may sit, or the eye would have to narrow
about its centre as the threshold rises.

The codes that centring chose sampled where the worst-case opening is at least 246 mV, and data
passed without error on every lane after them (logic bench, model/params/typ.txt).

Centring's result at the top also depended on the sampler. A bit that follows an opposite one needs
latch_sens_mv (31 mV at the pad) to turn rx_replica in time, and such bits are lowest early in the
bit, so the windows at the top close from the early side first. With both of the sampler's bands
set to zero (an ideal sampler, Icarus, the same files), eye_shift_minus60 ends at code 13 and
passes, and eye_shift_plus60 still ends at code 8. Before the model's band was made hysteresis
(model-sampler-hysteresis.md), eye_shift_minus60 passed with windows at the top that were set by
coin flips within 31 mV of the threshold.

## Attempt 3: the early end of the top window

Three rules were built into the search, each on the same outward steps. Rule C is committed.

| rule | code |
|---|---|
| A | the middle of the window at the lowest threshold where every lane's window on both sides has neither end at code 0 or 15, or centring where no threshold gives one |
| B | each code's highest threshold passed on both sides, and the middle of the codes within one coarse step of the best (the search visits the step below the best if it has not) |
| C | each side's own highest window, and the mean of the two windows' lowest codes, rounded down (a window that reaches code 0 counts with its middle, and half rate keeps the middles) |

Each cell gives the full-rate code and, in parentheses, its sampling instant against the
crossing-based eye centre in ps (clock_error in tb/run.py on the case's own parameter file).

| case | eye centre | centring | A | B | C |
|---|---|---|---|---|---|
| logic bench, main run | 5 (-5) | 10 (+51) | 10 (+51) | 8 (+29) | 5 (-5) |
| logic bench, eye_shift_plus60 | 3 (+3) | 8 (+60) | 8 (+60) | 7 (+49) | 2 (-9) |
| logic bench, eye_shift_minus60 | 13 (-2) | 15 (+21) | 15 (+21) | 13 (-2) | 14 (+8) |
| model bench, typ | 5 (-5) | 10 (+51) | 10 (+51) | 8 (+29) | 5 (-5) |
| model bench, slow | 7 (+2) | 13 (+85) | 13 (+85) | 12 (+72) | 11 (+57) |
| model bench, fast | 4 (-3) | 10 (+54) | | | 5 (+6) |
| model bench, fast_hot | 4 (-1) | 11 (+60) | | | 7 (+25) |
| model bench, slow_cold | 7 (+4) | 9 (+36) | | | 6 (-12) |

The logic bench ran in Verilator on model/params/typ.txt, with centring at commit b33b21d, C at
commit 7210ce8, and A and B on copies of b33b21d with only the search changed. The model bench
(`python -m model.run`) ran at typ and slow on parameters that model/extract.py made in this branch
from the schematic, and at fast, fast_hot and slow_cold on the parameter files of the sign-off run of
commit 52a6f4d. All figures come from the model, none from the transistor lane.

C is nearer the centre than centring in every case, and nearest of the three in all but
eye_shift_minus60, where B is 6 ps nearer. The logic bench passes all 18 cases with C. It passed 16
with centring and with A (both eye-shift cases missed) and 17 with B (eye_shift_plus60 missed).
Icarus gave C's codes and passes in the main run and both eye-shift runs as well. A gives centring's code in every case, and B
moves the code towards the middle of the reach, because below the top the windows are clipped by it.
The model bench's margin at the trained code (margin_ui) rises from 0.59 to 0.80 UI at typ, 0.39 to
0.53 at slow, 0.59 to 0.83 at fast, 0.54 to 0.72 at fast_hot and 0.67 to 0.77 at slow_cold.

The rule follows from the windows at every threshold. A copy of the search that judged every
threshold from 1 to 30 and printed each lane's passing codes (logic bench, typ) shows every code
passing on both sides up to threshold 22 in the main run, and the lanes' windows at 24 starting at
codes 4 to 6 and running to 15. The top of the eye as the search sees it therefore starts between
16 ps before and 7 ps after the crossing-based centre and runs past the last code. The shared windows
at the top start at codes 1 to 3 in eye_shift_plus60 and at 14 or 15 in eye_shift_minus60. With the
neighbours' pulses set to zero in the parameter file, the lanes' windows at the top of the main run
still start at codes 3 to 6 and run to 15, so it is the sampler rather than the crosstalk that puts
the top late. On the sign-off run's parameters at slow the eye has no flat top. The early end of the
shared window moves up about one code a threshold, from code 0 at threshold 15 to code 12 at 23, and
C still samples late there (57 ps in the model bench at slow).

At half rate every code passes up to the top (threshold 11 at typ and 9 at slow, in the main run's
half-rate training), and the window at the top is set by ripple. A build of C that took the early
ends at both rates gave half-rate codes 7, 5, 7, 4 and 7 at typ, slow, fast, fast_hot and slow_cold
(+8, -49, +26, -25 and +10 ps), against 8, 10, 8, 8 and 8 from the middles (+18, +28, +35, +10 and
+21 ps), so half rate keeps the middles. With C the half-rate codes are those of centring at all five
corners.

Note that C relies on the shape of the model's eye. On an eye whose top is centred it would sample
early by half the top window's width. The transistor lane has not run on C's codes (5 at typ, 11 at
slow, where centring gave 10 and 13).

Replayed on the printed windows, C's steps judge at most 11 thresholds in these cases, as centring's
did. The time-out leaves room for 11 (the copy that judged every threshold reached 11 before it), so
a search that needs a 12th stops there with the windows it has.
