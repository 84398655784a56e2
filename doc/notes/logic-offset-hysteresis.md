# Logic: offset calibration through a path with hysteresis

offset_cal searched for the null of each lane by bisection on a balanced line, with each vote taken
straight after the previous code. The data path after rx_amp holds its last decision within a band of
24.7 mV at rx_amp's output at typ (10.8 mV at the pad, model-sampler-hysteresis.md), so a vote reads
the side of the previous code until the trim moves the input past the band. The bisection then ends on
one of the two trip points rather than at the null, and the residual offset is up to the hysteresis.
That is beyond the 10 mV residual of the eye budget. The reach check had the same fault: a lane whose
offset lay within the band of the DAC's end still passed if its first vote happened to start on the
right side.

The search now takes every vote from a known side. Before each vote the code is held at -31 or +31
for OFFSET_SETTLE_WORDS, then set to the test code for OFFSET_SETTLE_WORDS, then voted on for
OFFSET_VOTE_WORDS. The two ends are first tested each from the other end, which gives the direction
of the DAC and fails a lane whose offset lies beyond the DAC's reach less the hysteresis. A bisection
from below then finds the lowest code that turns the path to ones, a bisection from above the highest
code that turns it to zeros, and the trim is the middle of the two, a half rounded to even. The
hysteresis drops out. A calibration takes 14 votes of 40 words instead of 11 of 36, 600 words in all.

tb/offset_cal_tb.sv runs offset_cal alone on a comparator with offset, hysteresis (0, 5 and 10 mV),
either DAC polarity and 0.3 mV of noise, with 2.5 mV steps. Every reachable case ends within one step
of the null and the three unreachable ones fail. The old offset_cal missed 12 of the 51 cases, with
residuals up to 10.1 mV.

In the logic bench on model/params/typ.txt (Icarus) every lane of the main run trains to within
1.8 mV of its drawn offset at full rate (lane 0, drawn at -9.9 mV, to code +4). The offset_unreachable
case trains lanes 1, 2, 3 and 5 to 7 to within 0.4 to 1.1 mV, and lane 4 at 72.2 mV fails with lane 0,
since its offset lies beyond 77.4 mV less the 10.8 mV band. The transistor bench benches/rxoffset.sp,
which runs the same search on rx_amp alone, leaves 1.93 mV.
