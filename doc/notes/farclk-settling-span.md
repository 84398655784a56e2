# Far clock bench: crossings read before the code had arrived

benches/farclk.sp steps the deskew code every segment and averages four crossings of the first
demux12's clock against the eye centre, read from 800 ps after each step. The clock path from the
deskew's code switches to the demux12 takes up to 840 ps at full rate and 1346 ps at half rate at
slow, so at half rate every odd code, and at full rate codes 13 and 15 at slow, averaged in one
crossing that had left the deskew on the previous code. The printed offsets were off by up to 4.7 ps
(code 15), and the chosen half-rate offset at slow_cold read -9.96 ps where the crossings after the
switch give -6.68 ps.

The crossings are now read from 1.0 ns (full rate) and 1.5 ns (half rate) after each step, and each
segment is longer by as much, about 13 % more CPU. At slow_cold (`make bench
NGSPICE_DECK=benches/farclk.sp CORNER=slow_cold`, schematic, commit after 3c53739) the bench chose
code 6 at +0.66 ps and half-rate code 5 at -6.29 ps, against 6 at +1.52 ps and 5 at -9.96 ps before.

The model's far-path block run (model/extract.py, far_timing) had the same fault at half rate: the
code changed 600 ps after the second measured edge left the pad, while that edge takes 554 to 675 ps
to reach the deskew's output at typ, so the half-rate deskew table moved by up to 7 ps with the
solver alone. Its half-rate segment is now one and a half periods, as at full rate, which leaves
1400 ps. At typ the half-rate table now reads 0, 15.3, 26.4, 36.9, 47.5, 59.6, 73.1, 88.4, 103.3,
114.4, 123.8, 134.3, 150.2, 170.0, 181.7 and 191.3 ps for codes 0 to 15 (`python -m model.extract
--only far`, schematic), against 0 to 189.2 ps before.
