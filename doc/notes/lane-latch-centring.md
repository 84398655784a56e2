# Centring and margins at the first demux12's latch input

The first demux12 has two master latches on opposite edges of its internal clock. Xmaster_e is
transparent while ckn is above ckp and takes its bit when ckp - ckn rises, and Xmaster_o takes its bit
when ckp - ckn falls. The lane bench measures each edge against the eye of the bits that its own master
takes, on ra (rx_replica's output, the latch input) and rck (xdemux1.ckp - ckn) from lane_analog.txt,
over the compare window (20.2 ns to one UI before the end of the run).

The data crossings are placed on a bit grid at their circular mean, and each is given to its nearest
bit boundary. Every edge of one kind samples the bit slot that the mean of its crossings falls in, so
the rises take slots of one parity and the falls the other (the measurement fails otherwise). The eye of
an edge opens at the latest crossing on the boundaries that start its slots and closes at the earliest
crossing on the boundaries that end them. The folded figure sampling_offset_ps is still printed, but it
averages both edges, so a clock whose high and low phases differ reads as centred while each master
samples off its own bits.

| lane figure | definition |
|---|---|
| centre_rise_ps, centre_fall_ps | mean clock crossing against the middle of its own eye, positive when the clock is late |
| margin_early_rise_ps, margin_early_fall_ps | least time from a data crossing that opens the sampled bit to the clock crossing |
| margin_late_rise_ps, margin_late_fall_ps | least time from the clock crossing to the data crossing that closes the sampled bit |
| latch_eye_width_ps | UI less the spread of every data crossing at the latch input |
| latch_eye_width_rise_ps, latch_eye_width_fall_ps | width of each edge's own eye |
| margin_early_rise_err_pct and the three others | model margin less transistor margin, absolute, in percent of latch_eye_width_ps |
| margin_err_pct | the worst of the four |

Which edge feeds which master was checked on the typ run's waveforms. The sign of ra at every rising
crossing of rck (131 in the window) matches qe 200 to 600 ps later every time and matches qo for half of
them, and the falling crossings match qo in the same way. Crossing times are interpolated linearly
between the time points that ngspice writes (13 ps apart at the median, at most 20 ps). A cubic spline
through the same points moves the crossings of ra by at most 0.6 ps and those of rck by at most 0.3 ps.

## Results

Schematic lane, `make lane CORNER=...` (build/run/lane-CORNER) on the cells and decks of commit
f7e0926, at the codes that training on the model chose. A run took 1,549 (slow) to 1,679 (fast_hot)
CPU seconds, of which the model took 261 to 308, and the new measurement takes 0.05 CPU seconds.

| figure, ps | typ | slow | fast_hot |
|---|---|---|---|
| deskew code, offset code | 5, +1 | 11, 0 | 7, +1 |
| sampling_offset_ps (both edges folded) | 9.2 | 75.2 | 42.1 |
| centre_rise_ps / centre_fall_ps | 9.9 / 9.1 | 77.3 / 76.6 | 43.4 / 40.7 |
| margin_early_rise_ps / margin_late_rise_ps | 191.8 / 173.8 | 219.2 / 68.0 | 217.4 / 132.3 |
| margin_early_fall_ps / margin_late_fall_ps | 191.6 / 174.0 | 231.2 / 78.3 | 216.3 / 136.9 |
| latch_eye_width_ps | 365.9 | 285.7 | 349.2 |
| latch_eye_width_rise_ps / latch_eye_width_fall_ps | 366.3 / 367.0 | 285.7 / 310.3 | 349.6 / 354.9 |

The clock at the latch is high for 399.8 to 400.4 ps on average at the three corners, so its duty
cycle adds nothing. The two edges sit within 1 ps of each other against their own eye centres at typ
and slow and 2.7 ps apart at fast_hot, where the difference comes from the data. At slow both edges
are 77 ps late and at fast_hot 41 to 43 ps late, against the 20 ps that the centring row allows. That
is the trained code's failure of item R33 in the design review.

The two eyes at slow differ by 25 ps in width. The window holds about two periods of PRBS7, and because
the period is odd every pattern position crosses once on a boundary that opens the rise's bits and once
on one that closes them. The same position crosses 7.9 ps later on average where it opens the rise's
bits, so those bits are shorter, and 7.8 ps of that is already at the TX pad (-0.2 and -0.1 ps at typ,
3.0 and 3.0 ps at fast_hot). Between positions the difference runs from -34 to +51 ps at the latch
input and from -22 to +40 ps at the TX pad. Each position is seen only twice, in different places of
the 8-bit word and under different aggressor bits, so the width difference beyond the 8 ps from the
transmitter is not shown to be systematic.

## Agreement with the model

The margins are compared with the model's once run_model returns its own under the key
latch_margins (early_rise_ps, late_rise_ps, early_fall_ps and late_fall_ps, for the same pattern and
codes). Until then the lane bench prints every transistor figure and then exits with an error, because
a comparison that can't run must fail.
