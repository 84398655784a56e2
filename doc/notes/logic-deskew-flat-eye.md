# Logic: the deskew search on the model's flat-topped eye

The eye-shift cases of the logic bench are decided by noise on the model at typ. With the eye centre
moved to code 3 the search ends at code 8 in both Icarus and Verilator. With it at code 14 it ends at
code 13 in Icarus and at code 6 in Verilator, whose random draws differ. The search itself runs as
designed: every code passes
at every threshold up to 26 coarse codes (265 mV at the pad), and one step higher the pass maps are
set by noise and the latch's sensitivity rather than by the sampling instant.

The cause is the shape of the eye in the typical parameter file. The worst-case opening at the pad
(model/budget.py) stays between 255 and 273 mV from -100 to +150 ps around the eye centre, peaks
near +120 ps, and falls only beyond -160 and +160 ps. The deskew covers 164 ps, so it reaches
neither edge, and near the top the opening varies by less than two coarse DAC steps over the whole
range, with its maximum far from the centre. A threshold near the top therefore does not give a
window centred on the eye, which the two-threshold search assumes. On the testbench's stand-in,
whose raised-cosine eye peaks at its centre, both cases pass.

The first pass stepped the threshold by 3 coarse codes, so the search went from all codes passing
straight to none. It now steps back and refines by single codes below the threshold that overshot,
which did not change the outcome on this eye. A search that must centre the clock on this eye
needs the eye's edges within reach: a wider deskew range, or a third measurement of the edges at a
low threshold with the fine DAC. Any code in the range samples where the opening is at least about
190 mV at typ, and data passes without error at every code that training chose.
