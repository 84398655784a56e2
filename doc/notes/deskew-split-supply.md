# deskew: range and step with the near die's supply below the far die's

The forwarded clock arrives at the far die with its common mode 0.15 V under the near die's supply,
so fclk_amp sees a common mode that moves against its own supply when the two dies sit at opposite
ends of the 5 % range. tests/cases/deskew_split.sp is benches/deskew.sp with the line's common mode
taken from vdd_near, run by tools/crossed.py. Each split run is compared with its twin, the same far
die with both supplies equal.

| far die | near die / far die | range_ps | max_step_ps | min_step_ps | delay_code0_ps |
|---|---|---|---|---|---|
| ss, -40 C, wcs | 1.14 / 1.14 (slow_cold) | 209.2 | 15.70 | 11.36 | 532.5 |
| ss, -40 C, wcs | 1.26 / 1.14 | 209.5 | 15.80 | 11.34 | 533.5 |
| ss, -40 C, wcs | 1.26 / 1.26 (ss_high_cold) | 193.6 | 15.19 | 10.10 | 465.7 |
| ss, -40 C, wcs | 1.14 / 1.26 | 193.1 | **16.25** | 9.14 | 465.4 |
| ff, 125 C, bcs | 1.14 / 1.14 (ff_low_hot) | 125.6 | 9.24 | 7.29 | 391.5 |
| ff, 125 C, bcs | 1.26 / 1.14 | 128.0 | 9.18 | 7.58 | 393.0 |
| ff, 125 C, bcs | 1.26 / 1.26 (fast_hot) | 121.2 | 10.56 | 5.07 | 359.8 |
| ff, 125 C, bcs | 1.14 / 1.26 | **119.5** | 8.81 | 5.72 | 359.7 |

All are schematic runs. With the near die 0.12 V under the far die, the largest step at slow_cold
grows by 1.1 ps to 16.25 ps, over the 16 ps row, and the range at fast_hot falls by 1.7 ps to
119.5 ps, under the 120 ps row. The near die above the far die does no harm. Both failures come
from corners whose equal-supply twins already sit within 1.2 ps of the rows (max step 15.7 ps at
slow_cold, range 121.2 ps at fast_hot). A larger unit would mend fast_hot and break slow_cold, and a
smaller one the reverse. The fix must narrow the spread of the unit delay over the corners (an IB
that tracks the starved stages more closely) or even out the steps, since the mean step at slow_cold
is 13.9 ps against its largest of 15.7 ps. The cell is not changed here, and the fix
is left to the deskew's owner.
