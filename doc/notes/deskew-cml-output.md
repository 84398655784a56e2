# deskew: rail-to-rail output into the cml tree root

The deskew's output inverters drove the root stage of rx_ck1250tree straight from the rails. At
slow_cold the crossing of the two inputs then sits near 0.57 V, so both root input devices are
nearly off in the middle of each edge and the root's tail leaves saturation. The deskew bench
(benches/deskew.sp, slow_cold, schematic, code 8) measured the root's tail current falling 36 %
below its mean at every edge.

Each output now drives the root through an rppd divider from VDD (2.3 kohm in series, 1.8 kohm to
the top), which maps the rails to VDD and about VDD - 0.55 V, the levels of any other CML stage. A
PMOS in the top leg opens at EN = 0, so the divider draws no current in idle. The same bench now
gives a dip of 10 %, a tree delay of 105 ps against 93 ps before, and a clock delay from the pad to
a leaf of 754 ps against 744 ps. AC coupling to a replica level, as clk_rx_in does, was not used,
because the replica of the clock path in each data lane carries NRZ data and must be dc-coupled.
