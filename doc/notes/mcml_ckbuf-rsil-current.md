# mcml_ckbuf: rsil current density

The kit rates rsil at 2 mA for each um of width. In mcml_ckbuf the common-mode resistor xrcm carries
the whole buffer tail, and each output leg (xrmp, xrmn) carries the whole tail while its side is
switched, so both were over their rating at fast in 0.5 um rsil. They are now 1 um wide at the same
resistance, which takes 1.98 times the length per ohm of a 0.5 um segment (weff = w + 0.01 um) and
9 ohm of heads for each segment. The other resistors stay 0.5 um wide.

Peak currents were read in a copy of benches/mux2.sp (HALF = 0) and benches/mux2half.sp (HALF = 1)
at fast that saves the current of every rsil segment of the 2:1 cell and measures its largest
magnitude from 5 ns to the end (schematic, commit of this change). Each row gives the largest
segment of the resistor, and the rating is 2 mA/um at the drawn width.

| instance | peak at fast, HALF = 0 (mA) | peak at fast, HALF = 1 (mA) | width (um) | rating (mA) | before the change (mA, at 0.5 um) |
|---|---|---|---|---|---|
| xckbuf.xrcm | 1.300 | 0.663 | 1.0 | 2.0 | 1.294 |
| xckbuf.xrcs | 0.255 | 0.663 | 0.5 | 1.0 | 0.662 |
| xckbuf.xrmp, xrmn | 1.200 | 0.608 | 1.0 | 2.0 | 1.200 |
| xckbuf.xrsp, xrsn | 0.223 | 0.607 | 0.5 | 1.0 | 0.607 |
| xckbuf.xrg | 0.011 | 0.011 | 0.5 | 1.0 | 0.011 |
| selector xrmp, xrmn | 0.910 | 0.459 | 0.5 | 1.0 | 0.910 |
| selector xrsp, xrsn | 0.073 | 0.459 | 0.5 | 1.0 | 0.459 |
| selector xrg | 0.005 | 0.007 | 0.5 | 1.0 | 0.007 |
| latch xrmp, xrmn (largest of xl1, xl2m, xl2s) | 0.660 | 0.345 | 0.5 | 1.0 | 0.657 |
| latch xrsp, xrsn (largest) | 0.054 | 0.332 | 0.5 | 1.0 | 0.330 |
| latch xrg (largest) | 0.004 | 0.005 | 0.5 | 1.0 | 0.005 |

The selector's output legs use 91 % of their rating and stay 0.5 um wide. The demux12 cells use the
same buffer at 16 units. mcml_div2's buffer has 12 units, so its currents are three quarters of these,
and demux12's second stage has 4-unit latches at half the latch current.
