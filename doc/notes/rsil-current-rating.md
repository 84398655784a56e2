# rsil loads over the kit's current rating at fast

The kit rates rsil at 2 mA for each um of width. The CML loads were drawn 0.5 um wide, sized for
their resistance alone. At fast the bias sets about 1.44 times the typical unit current (IREF 1.1
times, rppd and rsil low and cold), so a load that carries its whole tail for half of each period
carries about 80 uA a unit. A fast-corner lane run of tools/rsil_current.py (full rate, 24 ns after
the operating point, schematic, commit dbfc2cc) found 43 of the lane's 388 rsil placements over
the rating:

| cell | resistor | peak at fast, mA | at 0.5 um |
|---|---|---|---|
| tx_itree, tx_qbranch (16 units a stage) | xloadp, xloadn | 1.28 | over |
| tx_ck625tree (16 and 20 units) | xloadp, xloadn | 1.61 | over |
| rx_ck1250tree (20 units) | xloadp, xloadn | 1.53 | over |
| rx_amp | XRp, XRn | 1.45 | over |
| mcml_div2, divider_latch | xrmp | 1.14 | over |
| mcml_ckbuf | xrcm, xrmp, xrmn | 1.24 | over |

The divider latch's peak comes from the reset, not from dividing: RST sinks 1.5 times a latch tail
through the QA_P and QB_P legs, on top of the latch's own tail. Dividing, each leg carries 0.63 mA.

The first five were widened at the same resistance. The new length is found from the resistance
with the heads taken off (9 ohm um / w a pair) and the body at 7 ohm/sq over w + 0.02 um, which
reproduces the old resistance within 0.03 % at typ and 0.3 % at fast in a DC check of both devices.
The tree stages' loads are 0.05 um wide a unit (0.8 um at 16 units, 1.0 um at 20), rx_amp's loads
0.9 um and the divider latches' main loads 0.7 um. mcml_ckbuf is resized with the 2:1 cell's
layout, so its three rows stay over in the datasheet's table until then.

The wider loads add some capacitance at the outputs. In the block benches at typ the I tree's
delay grew by 1.8 ps and its slew by 1.6 ps, rx_amp's bandwidth fell from 2.60 to 2.56 GHz (1.46 to
1.41 GHz at half rate), and the divider's QA delay grew by 2.2 ps. The datasheet's section on
resistor current lists every figure before and after.

## Block benches before and after the widening

The widened loads add capacitance at the cells' outputs. The block benches before (commit dbfc2cc)
and after (commit 3ed00eb), both schematic:

| figure | bench | typ before | typ after | fast before | fast after |
|---|---|---|---|---|---|
| I tree skew / slew / delay, ps | benches/clktree.sp | 1.16 / 148.4 / 132.8 | 1.15 / 150.0 / 134.5 | 0.69 / 113.3 / 100.3 | 0.69 / 114.5 / 101.6 |
| Q branch against the I tree, ps | benches/clktree.sp | 1.47 | 1.42 | 0.27 | 0.24 |
| CK625 tree skew / slew, ps | benches/clktree.sp | 1.30 / 201.0 | 1.32 / 203.7 | 0.98 / 150.5 | 0.95 / 152.2 |
| CK1250r tree skew / slew, ps (the tree's loads later went back to 0.5 um) | benches/clktree.sp | 0.87 / 129.2 | 0.89 / 131.4 | 0.56 / 97.2 | 0.60 / 98.7 |
| clock trees' supply current, mA | benches/clktree.sp | 19.91 | 19.90 | 27.75 | 27.75 |
| rank 1 to rank 2 setup / hold, ps | benches/muxtree.sp | 460 / 330 | 457 / 333 | 544 / 250 | 541 / 253 |
| CK1250r input to divider tap / divider tap to leaf, ps | benches/ck1250tree_taps.sp | 47.2 / 67.7 | 48.2 / 69.0 | 36.1 / 50.2 | 36.7 / 51.0 |
| deskew range / largest step, ps | benches/deskew.sp | 168.1 / 12.08 | 168.1 / 12.09 | 138.2 / 10.07 | 138.2 / 10.07 |
| CK1250r tree delay in the deskew bench, ps | benches/deskew.sp | 108.3 | 110.5 | 80.9 | 82.4 |
| rx_amp gain, dB / bandwidth, GHz | benches/rxamp.sp | 7.21 / 2.60 | 7.21 / 2.56 | 6.78 / 3.02 | 6.76 / 2.98 |
| rx_amp bandwidth at HALF = 1, GHz | benches/rxamp.sp | 1.46 | 1.41 | 1.83 | 1.77 |
| rx_amp trim range each way, mV / output CM, V | benches/rxamp.sp | 77.4 / 0.916 | 77.4 / 0.916 | 81.3 / 0.983 | 81.3 / 0.983 |
| offset trim range each way, mV | benches/rxoffset.sp | 77.37 | 77.37 | 81.29 | 81.29 |
| divider QA delay, ps / QA swing, V | benches/div2.sp | 149.6 / 1.059 | 151.8 / 1.059 | 114.7 / 1.060 | 116.2 / 1.058 |
| divider free run on a balanced clock, MHz | benches/div2.sp | 1515 | 1471 | 2028 | 1973 |
| trained code / clock against the replica eye centre, ps, full rate | benches/farclk.sp | 4 / -1.5 | 4 / -0.2 | 3 / -1.0 | 3 / -0.1 |
| the same at half rate | benches/farclk.sp | 4 / -0.6 | 4 / 2.9 | 3 / 1.7 | 3 / 4.4 |

The divider also divides at fast_hot after the change (QA delay 161.5 ps before, 163.9 ps after).
The CK1250r tree's taps moved by about 1 ps at every corner run, fast_hot included. The figures of
the CK1250r tree, the deskew and farclk in the table are those of a tree widened to 1.0 um, which was
not kept. The tree now has 0.8 um loads with the deskew's units regraded, and its deskew figures are
given under Far clock and data paths.
