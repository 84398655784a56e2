# Lane deck: CPU time

The first lane cost about 45 CPU minutes at typ: 372 simulated bits at 7.3 CPU s a bit, 138 of them
start-up. Four changes brought the deck to 2.7 CPU s a bit and about 15 CPU minutes at typ, with
ngspice's tolerances at their defaults.

| run (typ, schematic) | simulated | CPU s a bit | accepted time points a bit | iterations a bit |
|---|---|---|---|---|
| first deck, power-up, SPARSE, pulse and PWL sources | 0 to 30 ns | 4.84 | 54.7 | 198 |
| settled start (optran), KLU | 0 to 12 ns | 4.88 | 56.5 | 221 |
| the same with behavioural clock and aggressor sources | 0 to 12 ns | 3.39 | 34.2 | 161 |
| the same, whole run | 0 to 125 ns | 3.40 | 37.4 | 183 |
| change C1 cells (about 540 MOS devices fewer) | 0 to 12 ns | 2.48 | 35.2 | 168 |
| all blocks merged, raised-cosine aggressor and word edges, whole run | 0 to 126 ns | 2.73 | 29.4 | 149 |

The first 30 ns of the first deck are its cheapest part, because the dividers start only at 24.7 ns.
The settled start removes the 25 ns of power-up (55 ns at slow_cold). Its operating point costs
about 7,000 iterations (about 2 CPU minutes) with the 0.5 ns ramp steps that fast needs, and the
deskew sweep before the lane about 1.5 CPU minutes. The CPU time of one iteration depends on the load of the machine (13.0 ms in the
C1 trial, 16.5 ms in the last run with a second lane beside it), so the iteration count is the steadier
figure. The devices that remain are mostly CMOS: ten kit flip-flops (340), des4to8 (184), the deskew
(168), ser8to4 (152) and the CK625r tree.
