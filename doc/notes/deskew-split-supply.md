# deskew: range and step with the near die's supply below the far die's

The forwarded clock arrives at the far die with its common mode 0.15 V under the near die's supply,
so fclk_amp sees a common mode that moves against its own supply when the two dies sit at opposite
ends of the 5 % range. tests/cases/deskew_split.sp is benches/deskew.sp with the line's common mode
taken from vdd_near, run by tools/crossed.py. Each split run is compared with its twin, the same far
die with both supplies equal.

With equal deskew units, the near die 0.12 V under the far die broke two rows. The largest step at
slow_cold grew by 1.1 ps to 16.25 ps (twin 15.19 ps), and the range at fast_hot fell by 1.7 ps to
119.5 ps (twin 121.2 ps). The cause was the deskew's own corner spread, since both twins sat within
1.2 ps of the rows. The graded units now on main (steps kept flat along the code) cure both.

| far die | near die / far die | range_ps | max_step_ps | min_step_ps | delay_code0_ps |
|---|---|---|---|---|---|
| ss, -40 C, wcs | 1.26 / 1.14 | 221.0 | 15.21 | 14.03 | 539.5 |
| ss, -40 C, wcs | 1.26 / 1.26 (ss_high_cold) | 203.8 | 15.05 | 11.53 | 476.4 |
| ss, -40 C, wcs | 1.14 / 1.26 | 203.3 | 14.73 | 11.54 | 476.6 |
| ff, 125 C, bcs | 1.26 / 1.14 | 134.1 | 9.33 | 8.47 | 401.8 |
| ff, 125 C, bcs | 1.26 / 1.26 (fast_hot) | 128.0 | 9.06 | 7.79 | 371.8 |
| ff, 125 C, bcs | 1.14 / 1.26 | 127.5 | 10.55 | 6.73 | 371.7 |

These are schematic runs on the graded units. The near die above the far die does no harm, and the
near die below it now costs 0.5 ps of range at fast_hot and leaves the slow_cold step at 14.7 ps.
The split stays a crossed case because the largest step at slow_cold (15.2 ps) sits 0.8 ps from the
16 ps row.

On the cells of main at ec8ed68, with the bias block's later changes, the split runs give the same
figures within 1 ps, but the equal-supply twin ss_high_cold gives a largest step of 17.04 ps (17.08 ps on the
bench of main at 1af0c97), over the row. Its steps match the split_lh_slow_cold run to 0.1 ps except at codes 8, 11 and 12. That case
is listed in doc/crossed_corners.md.
