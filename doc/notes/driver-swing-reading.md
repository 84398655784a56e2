# cml_driver: swing read from settled levels

The driver_swing row read the largest minus the smallest differential voltage at the driver pad over
one PRBS7 period. That figure holds the overshoot of the first bit after a transition and the
channel's reflections, so it overstated the swing by about 20 mV, and a peak on one bit could carry
the row on its own.

benches/driver.sp now reads swing_mvppd as the channel sees a settled level. Every run of four or
more equal bits in one pattern period gives one level, the mean of the middle half of the run's last
bit at the pad, and the swing is the mean high level minus the mean low level. The period is bits 13
to 139 of the source (5.4 to 56.2 ns), chosen to begin and end on a change so that no run is cut;
PRBS7 has four such runs of each polarity there. The window is shifted by the measured delay from
the source bit to the pad (pad_delay_ps). The peak-to-peak stays beside it as swing_pp_mvppd.

| corner | swing_mvppd | swing_pp_mvppd | high_mv | low_mv | pad_delay_ps |
|---|---|---|---|---|---|
| slow | 556.2 | 577.3 | 278.9 | -277.3 | 115.0 |
| typ | 536.3 | 559.3 | 268.5 | -267.8 | 78.8 |

These come from `signoff sim signoff/spalatch.toml driver --corner slow` and `--corner typ` on the
schematic at commit a7e27bb. A run costs about 18 CPU s, against 17 before. A period with no run of
four of either polarity leaves the division without a value, so ngspice reports an error and the row
gets no figure. Comparisons in the loop are written as gt, ge and le, because a `>` in a let line is
taken as a redirect to a file.
