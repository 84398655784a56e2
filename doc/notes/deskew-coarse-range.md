# Deskew search: a coarse offset range that no cell had

deskew_search stepped each lane's offset code to thresholds of 2, 5, 8 and more "coarse codes" with
dac_coarse asserted, and the model multiplied the trim by four while it was. No cell took
dac_coarse, so on the receiver the search's largest threshold (31) moved rx_amp's input threshold by
77.4 mV at typ, where the model moved it by 309.2 mV. The row offset_coarse_agree (commit 0e7fd1b)
showed this at typ with a 75 % difference. Every code that training chose came from a coarse range
that the circuit cannot reach.

## Attempt 1: a coarse range in rx_amp

This attempt was built on a copy of commit 0e7fd1b and is not committed.

**The circuit.** rx_amp's input pair had its sources apart, each carrying half the tail and half of each
complement source. A 1.68 kohm rsil joined the two sources, and an 80 um switch shorted them unless
dac_coarse was asserted. With the switch open, each offset code moved the threshold about four times
as far:

| figure | typ | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| threshold at code 31, full rate, mV | 325 | 336 | 309 | 322 | 366 |
| threshold at code 31, half rate, mV | 180 | 185 | 172 | 178 | 202 |
| gain, coarse | 0.53 | 0.53 | 0.56 | 0.52 | 0.49 |
| gain, fine | 2.19 | 2.17 | 2.33 | 2.07 | 1.98 |

With the switch closed, the gain was 0.4 dB lower than before and the trim reached 78 to 90 mV.

**The model.** The model read a coarse trim table and a coarse gain for each mode. It also read the
change in each lane's offset when dac_coarse is asserted, which has a sigma of 4.8 mV over 32
mismatch samples at typ. The search's windows then closed between coarse thresholds 7 and 16, where
before they had closed near 30. Training chose full-rate codes 6, 10, 5, 7 and 5 at typ, slow,
slow_cold, fast and fast_hot, in place of 4, 10, 7, 4 and 4.

**The lane.** `signoff sim ... lane` ran the five corners on those codes. The clock's rising and
falling edges at the latch input sat at these offsets from the eye centre:

| corner | before, ps | attempt 1, ps |
|---|---|---|
| typ | +3.4 / -1.7 | +25.4 / +20.2 |
| slow | +65.9 / +53.8 | +64.3 / +53.8 |
| slow_cold | +20.5 / +17.3 | -11.4 / -14.4 |
| fast | +11.2 / +12.4 | +37.2 / +38.4 |
| fast_hot | +19.4 / +15.7 | +27.0 / +21.6 |

The listed miss centring_rise became more than a tenth worse at typ, fast and fast_hot, so the
attempt is left out.

**The review.** A fresh review of the change ran the driver, channel and pads into rx_amp, rx_replica
and a demux12 at typ, and read the latch input against an ideal sampler.
- The latch-input eye at coarse codes 0, 2, 5 and 8 was 379, 343, 280 and 186 ps wide, with none from
  code 9 (90 mV). The model's comparator kept 349 ps at code 8 and windows up to code 13.
- The coarse eye's centre lay 17 ps later than the eye's centre with dac_coarse low, and the coarse
  response peaked by 5.1 dB.
- A search on the circuit's windows would end at threshold 8 with every code passing.

**The cause.** A threshold near the eye's top, about 250 mV at the pad, needs the first stage to stay
linear there. Its gain must then fall by about the factor by which the range grows. rx_replica's band
is fixed at its own input, so at the pad it grows by the same factor. A coarse range therefore
changes the eye that the search reads, in width and in time, and the model's assumption of a plain
threshold shift cannot be built.

## The mend: a search on the offset DAC itself

The coarse range is gone from the logic and the model. deskew_search steps the lane's own offset
code, from threshold 2 in steps of 3 up to 31, and far_top has no dac_coarse port. The model reads
the trim table of each mode (dac_mv, and dac_mv_half in half-speed mode), and the row
offset_threshold_agree (bench rxthreshold) holds rx_amp's thresholds at codes +31 and -31 within 5 %
of the model's in both modes.

The latch-input eye stays wider than the deskew range at every threshold that the DAC reaches. The
review's run at typ gave 273 ps at code 31 on the circuit against a range of 167 ps. On the model,
every code passes at every threshold at all five corners, and the search returns code 7 at both
rates. The search still judges the lanes, and the centring rests on the replica path's match at mid
code (rows centring_rise to centring_half_fall).
