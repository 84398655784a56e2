# rx_ck1250tree: loads at the rsil rating, and the deskew step

The far CK1250r tree's stage loads (xloadp, xloadn) each carry a whole 20-unit tail for half of every
period. At fast that is 1.53 mA, and they were drawn 0.5 um wide, where the kit rates rsil at
1.0 mA. They are now 0.04 um wide a unit (0.8 um at 20 units, rated 1.6 mA) at the same resistance,
written as three straight segments in series (xloadp1 to xloadp3, 17.43 um each), as the other
cells write folded resistors. Every other rsil of the far clock path was already within its rating
at fast (fclk_amp's loads at 90 %, the tree's segment resistors at 76 %), and the deskew has rppd
only.

The figures come from tools/rsil_current.py on the lane deck at fast, 24 ns after the operating
point, schematic cells, run after the change once at full rate (`tools/rsil_current.py --corner fast
--modes full`, 318 CPU s) and once with HALF = 1 (`--modes half`, 299 CPU s). Neither found any of
the lane's 1,055 rsil placements over its rating. The tree's loads are the highest at full rate
(95 %), and with HALF = 1 they carry 0.76 mA (48 %) and the tree's segment resistors 0.76 mA in
0.5 um (76 %).

| resistor | width, um | peak at fast, mA | rating, mA | use | run |
|---|---|---|---|---|---|
| rtree_stage xloadp, xloadn, before | 0.5 | 1.526 | 1.00 | 153 % | datasheet table, commit accdbc8 |
| rtree_stage xloadp1 to 3, xloadn1 to 3, after | 0.8 | 1.524 | 1.60 | 95 % | commit 72764be |

## The deskew step

The earlier attempt (note "rx_ck1250tree: load width against the deskew step") found the largest
step past the 16 ps row at slow and slow_cold with wider loads. Two causes sat in the bench rather
than in the load, and one in the deskew.

The bench started each code's run from a balanced input. That operating point has more than one
solution, and with the 0.8 um loads at code 3 (slow) it settled with both cross-coupled chains
midway (rp and rn at 0.54 V, the output at 0 V) instead of on one side. Against the run with the
0.5 um loads, which started on one side, the output then crossed 2.4 ps late at the measured rising
edge and 1.4 ps late at the falling edge 400 ps later, while at code 2, where both runs started on
one side, the two agreed within 0.2 ps. The steps at slow came out between 11.1 and 15.8 ps in no
order. The clock now starts high, which gives one operating point.

The deskew's bias lines (IB, vnb) take the clock's kicks at every edge and drift for about 5 ns
after the start. At slow, code 15 (0.8 um loads, clock starting high) read 753.2 ps on the edges at
1.6 and 2.0 ns, 758.0 ps on those at 4.4 and 4.8 ns and 758.6 ps after 11 ns, while vnb's mean fell
by about 4 mV. Code 0 moved by 1.8 ps and had settled by 4 ns. The early window therefore read
the range about 7 ps short at slow and the steps short at high codes.

The bench now sweeps the codes in one transient of 53.7 ns. Code 0 is measured on its edges at 4.4
and 4.8 ns, and each later code is held for 3.2 ns and measured on the edges 1.9 and 2.3 ns after it
is set, so it starts from its neighbour's settled bias. A code change disturbs the delay for about
0.7 ns: with 1.6 ns holds (edges 300 ps after the change) the odd codes read about 1 ps late and the
even codes 1 ps early at slow_cold, with 2.4 ns holds 0.3 ps, and with 3.2 ns holds the delays
agree within 0.1 ps with separate runs of each code (5.8 ns each, edges at 4.4 and 4.8 ns) up to
code 12 and read codes 13 and 15 by 0.3 and 0.5 ps later, about what the separate runs were
found to leave unsettled at slow.

Measured late, the deskew of main missed the row in its own right: the largest step at slow_cold
was 16.09 ps with the 0.5 um loads and the same with the 0.8 um loads. A unit on the second node
(bp, bn) moved the edge 7 % (first units) to 17 % (last units) more than one of the same capacitance
on the first node (ap, an), so the even steps ran 0.5 to 1.5 ps above the odd ones at the locked
corners. The even units are now smaller, and every unit was resized in two passes so that the steps
at slow_cold sit at 14.8 ps in separate runs of each code (14.6 to 15.1 ps in the sweep below). The
range at fast_hot falls from 130.3 to 126.2 ps, above the 120 ps row.

## Figures

Schematic runs with estimated wire loads. "Main" is commit 44d8fb0 with its own bench (edges at 1.6
and 2.0 ns, balanced start), `signoff sim signoff/spalatch.toml deskew --corner C`. "Late" is the
same sign-off deck of 44d8fb0's cells with the 0.8 um loads, run by hand with the clock starting high
and the edges at 4.8 and 5.2 ns of a 6 ns transient for each code. "Separate" is commit 15bdb2a (the
new cells, a 5.8 ns run for each code) and "after" commit 6f92860 (the same cells, the sweep in one
run), both `signoff sim signoff/spalatch.toml deskew --corner C`, with ss_high_cold from
`make crossed CROSSED_ARGS="--bench deskew"` on the same cells and bench.

| corner | main | late, 0.8 um loads, old units | separate | after |
|---|---|---|---|---|
| typ | 168.13, 12.09, 10.57 | 172.45, 12.55, 10.73 | 167.00, 11.82, 10.61 | 167.16, 11.76, 10.75 |
| slow | 200.92, 14.54, 12.04 | 207.37, 15.09, 12.33 | 201.23, 14.33, 12.20 | 201.63, 14.20, 12.43 |
| slow_cold | 224.00, 15.50, 14.34 | 229.07, 16.09, 14.61 | 221.85, 14.86, 14.72 | 222.37, 15.06, 14.65 |
| fast | 138.18, 10.07, 8.02 | 140.42, 10.34, 8.06 | 135.76, 9.96, 8.05 | 135.76, 9.54, 8.06 |
| fast_hot | 127.76, 9.12, 7.74 | 130.25, 9.44, 7.82 | 126.06, 8.69, 7.82 | 126.20, 8.78, 7.83 |
| ss_high_cold | 206.5, 17.08, 10.44 | 211.11, 15.58, 11.75 | 204.05, 14.67, 11.71 | 204.33, 14.58, 11.96 |

Each entry is the range, the largest and the smallest step, in ps. The main figure at ss_high_cold
is the one listed in "Crossed corners" (Failing cases), on older cells of main, and was not rerun.

The other crossed corners, from `make crossed CROSSED_ARGS="--bench deskew --jobs 2"` (470 CPU s for
the six corners with ss_high_cold) and the split-supply copy of the bench (`--bench deskew_split`,
78 CPU s a corner), on the cells and bench of 6f92860, against those listed in "Crossed corners"
(older cells of main, the bench's early window and balanced start):

| corner | before | after |
|---|---|---|
| ff_low_hot | 131.5, 9.18, 8.09 | 130.46, 9.04, 8.29 |
| ss_bcs | 163.4, 11.51, 10.20 | 161.78, 11.11, 10.27 |
| ff_wcs | 180.4, 15.47, 8.41 | 177.16, 13.06, 10.48 |
| sf | 166.0, 13.66, 8.24 | 162.36, 11.12, 10.60 |
| fs | 166.2, 13.01, 7.95 | 164.58, 11.49, 10.64 |
| split_hl_slow_cold | 221.0, 15.17, 14.03 | 222.88, 15.21, 14.55 |
| split_lh_slow_cold | 203.9, 14.94, 11.69 | 204.28, 14.62, 11.97 |
| split_hl_fast_hot | 137.0, 11.82, 6.49 | 133.35, 9.47, 8.48 |
| split_lh_fast_hot | 127.2, 9.12, 7.68 | 125.64, 8.70, 7.76 |

The largest step anywhere is now 15.21 ps, at split_hl_slow_cold, and the smallest range 125.6 ps,
at split_lh_fast_hot.

With only the loads widened and the bench of main, the run gave 224.00, 15.51 and 14.33 ps at
slow_cold and 203.22, 15.76 and 11.05 ps at slow, the second being the balanced start above. The
late run of main's own cells (0.5 um loads) at slow_cold gave 229.08, 16.09 and 14.61 ps. The
late run at ss_high_cold has none of the three codes (8, 11 and 12) that stood off the staircase in
the crossed run, which fits a start-up cause there too.

The sign-off runs of the sweep took 66 to 92 CPU s a corner, 378 CPU s for the five corners,
against 350 s (66 to 78 s a corner) for the bench of main and 562 s (47 to 138 s) for separate
5.8 ns runs of each code.

The wider loads add 0.5 to 1.2 ps to the tree's delay from the deskew output to a leaf in the same
bench (code 8, 104.5 ps at slow_cold and 116.3 ps at fast_hot against 104.0 and 115.1 ps on main),
and the pad-to-leaf delay at code 8 is 1.0 to 4.8 ps shorter than on main. With the new units the
deskew at code 8 is 1.7 to 3.2 ps faster than with the old ones (late runs against separate runs,
the same 0.8 um loads), because the even units 2 to 8 are smaller. rx_replica's deskew copy, whose
units are the means of the deskew's odd units 1 to 7 and even units 2 to 8 (1.435 and 1.41 um, now
1.4425 and 1.3675 um), was not changed.

The bias bench models the tree's tail gates and the deskew's reference input without these cells,
so it sees none of the changes and was not rerun.
