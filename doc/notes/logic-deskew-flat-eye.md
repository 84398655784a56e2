# Logic: the deskew search on the model's flat-topped eye

The search steps a coarse offset-DAC threshold outwards and centres the clock on the window of codes
that pass at the highest threshold where every lane still has one. It finds the vertical peak of the
eye. On the model's eye at typ that peak is not at the eye's centre, and the eye's edges are out of
the deskew's reach, so both eye-shift cases of the logic bench miss (R8, second review case 4).

The worst-case opening at the pad (main cursor less ISI and crosstalk, model/params/typ.txt) is:

| phase from the eye centre, ps | -160 | -120 | -80 | -40 | 0 | +40 | +80 | +120 | +140 | +160 |
|---|---|---|---|---|---|---|---|---|---|---|
| opening, mV | 127 | 218 | 241 | 250 | 254 | 256 | 256 | 257 | 247 | 186 |

Between -40 and +120 ps it varies by 7 mV, less than one coarse DAC step (about 8 mV at the pad), and
it peaks after the centre. At half its height the eye is about 330 ps wide, about twice the
deskew's 172 ps.

| case | codes reach, ps from the centre | centre code | search ends at |
|---|---|---|---|
| nominal (logic bench main run) | -62 to +110 | 5 | 10 |
| eye_shift_plus60 | -32 to +141 | 3 | 8 |
| eye_shift_minus60 | -152 to +21 | 13 | 15 |

With the eye 60 ps early, the peak (+20 to +120 ps) lies past the last code, and the search ends on
code 15. With it 60 ps late, every code up to +141 ps passes up to the top, and the windows at the top
are set by a few mV of ripple. Below the top, the window's edges lie beyond the reach on one side at
least, so the result depends on where the ripple of the top puts the last window, and it lands near
the centre only where that happens to be. A search that finds the eye's centre in every case needs an
edge of the eye within reach: the data transitions lie half a UI (200 ps) from the centre, so the
deskew would have to reach 200 ps beyond wherever the centre may sit, or the eye would have to narrow
about its centre as the threshold rises.

The codes that training chose sample where the worst-case opening is at least 246 mV, and data
passes without error on every lane after them (logic bench, model/params/typ.txt).

The result at the top also depends on the sampler. A bit that follows an opposite one needs
latch_sens_mv (31 mV at the pad) to turn rx_replica in time, and such bits are lowest early in the
bit, so the windows at the top close from the early side first. With both of the sampler's bands
set to zero (an ideal sampler, Icarus, the same files), eye_shift_minus60 ends at code 13 and
passes, and eye_shift_plus60 still ends at code 8. Before the model's band was made hysteresis
(model-sampler-hysteresis.md), eye_shift_minus60 passed with windows at the top that were set by
coin flips within 31 mV of the threshold.
