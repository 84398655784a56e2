# mcml_mux2: the lane on the extracted cell

The lane deck holds four 2:1 cells (rank 1 twice, rank 2 and the clock's replica). With the drawn
cell every one of them is the merged extraction (capacitance only), and the nets between the cells
carry 10 fF a leg of wire in the deck. The extraction found three to six times the wire that the
schematic's estimates held (clock spine 27 to 30 fF against 8, latch outputs 17 to 20 fF against 3;
note "mcml_mux2: the drawn cell").

The retiming rows before (sign-off run of commit bade9a4, schematic cell with its estimates) and
after (sign-off run of commit 88446a4, extracted cell, the widened rsil loads and the wire between
cells), setup / hold in ps:

| row | typ | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| rank 2's latches, before | 465 / 325 | 342 / 431 | 484 / 304 | 547 / 245 | 437 / 347 |
| rank 2's latches, after | 430 / 355 | 293 / 478 | 452 / 333 | 523 / 267 | 399 / 381 |
| rank 1's latches, before | 1116 / 461 | 914 / 654 | 919 / 645 | 1251 / 336 | 1240 / 349 |
| rank 1's latches, after | 1120 / 457 | 922 / 647 | 920 / 644 | 1252 / 336 | 1246 / 344 |

Rank 1's outputs reach rank 2 30 to 50 ps later, which moves 35 to 49 ps from rank 2's setup to
its hold, and every figure keeps at least 267 ps. The eye at the RX pad at slow went from 543 mV and
0.875 UI to 536 mV and 0.898 UI, and the energy at typ from 25.94 to 25.92 pJ/bit, against 27 aimed
at. No bit was in error at any corner.

The extracted cell costs little in the deck once its fingers are merged. A 20 ns stretch of the typ
deck (operating point included) took 354 CPU s with the schematic cell, 374 s with the merged
extraction and 299 s with the cells of commit f7e0926, whose resistors were single devices; the
series rsil segments of the latch and buffer cost more than the extraction does, because every
segment is a compact-model device of its own.
