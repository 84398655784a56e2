# CK625 on the divider's second latch put rank 1 at the next capture edge

The CML CK625 tree was first fed from the divider latch that toggles on the I fall, 400 ps after rank
2's capturing edge, on the reckoning that the CML path after it adds only about 55 ps. It adds about
400 ps at typ: 68 ps through the divider's clock buffer and latch, 215 ps through the two tree stages
into sixteen clock inputs, and 115 ps through the rank-1 clock buffer and selector. Rank 1 then
changed 800 ps after the I edge, and the setup at rank 2's latches was 44 ps (benches/muxtree.sp,
typ, schematic).

The tree now takes the latch that toggles on the capture edge itself (QA), so the 400 ps of path
delay places rank 1 near the middle of the I period. The path delay spreads over the corners (270 ps
at fast, 480 ps at slow), but the margins keep at least 230 ps.

| corner | I edge to rank 1, ps | setup at rank 2's latches, ps | hold, ps |
|---|---|---|---|
| typ | 356 to 362 | 483 | 310 |
| slow | 471 to 483 | 376 | 411 |
| slow_cold | 342 to 351 | 494 | 296 |
| fast | 269 to 271 | 564 | 233 |
| fast_hot | 375 to 384 | 463 | 326 |

The figures come from benches/muxtree.sp on the schematic. The I edge is taken at rank 2's clock
pins, and the margins behind rank 2's own clock buffer.
