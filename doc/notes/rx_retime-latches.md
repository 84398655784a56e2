# rx_retime: latches in place of flip-flops

The QO cell's outputs change 400 ps after the QE cell's, so one of them (QOE) changes just before a
fall of CK625r_a and the other (QOO) just before a rise. A flip-flop on the next CK625r_a edge after
each change keeps the serial order of the word, but the change reaches it only about 40 ps ahead of
the edge, because the demux12 clock buffer, the slave latch and cml2cmos take about 360 ps of the
400 ps (benches/des4to8.sp, typ, schematic). A flip-flop on the edge after that has 840 ps of setup,
but it holds those two bits one 1.6 ns period longer than the QE bits, so each des4to8 word mixes bits
of two words.

rx_retime therefore holds two latches. QOE passes while CK625r_a is low and QOO while it is high, so
each opens on the edge that follows its input's change and closes 800 ps later. An input that
arrives after its latch has opened passes as soon as it settles and moves its group's change a
little later, which des4to8 can absorb, where a flip-flop would have lost a whole period. Each latch
takes the converter's complement (YB) and inverts it once, so no inverter is added. The word clock
is divided from tree b, whose edges fall between the two groups of changes.

| corner | latch setup / hold, ps | des4to8 input setup / hold, ps | word register setup / hold, ps | word order errors (97 bits) |
|---|---|---|---|---|
| typ | 834 / 748 | 300 / 217 | 1374 / 1798 | 0 |
| slow | 679 / 896 | 260 / 221 | 1278 / 1884 | 0 |
| slow_cold | 784 / 784 | 346 / 145 | 1295 / 1865 | 0 |
| fast | 932 / 655 | 327 / 271 | 1431 / 1749 | 0 |
| fast_hot | 856 / 727 | 273 / 266 | 1413 / 1768 | 0 |

The margins are taken at the latch pins: the retiming latches against the CK625r_a edge that closes
them, des4to8's inputs against both edges of its internal sampling phase, and its outputs against the
word clock's rise. The order errors above were counted on the best of eight bit orders, which hid
that these inputs, wired R3, R2, S0, S1 to A0 to A3, put the bytes out of serial order. They are
now wired R3, S0, R2, S1 (des4to8-word-order.md).

The latches have since been replaced by four flip-flops on CK625r_a, which retime the QE bits as
well (des4to8-word-clock-edge.md).
