# des4to8: inputs out of serial order

At each des4to8 sampling edge the four inputs hold four consecutive serial bits in the order R3
(retimed QOO), S0 (QEE), R2 (retimed QOE) and S1 (QEO). The lane deck and benches/des4to8.sp wired
them to A0 to A3 as R3, R2, S0, S1, both QO bits first. Far register bit k then held serial bit
[0, 2, 1, 3, 4, 6, 5, 7][k] of its byte. rx_gearbox takes register bit k as serial bit k and can
only slip by whole bits, so no exchange is undone there, and no lane could align its words.

The benches passed because they accepted the best of eight bit orders, built as each of the far
die's three 1:2 stages starting on either phase. Serial order was not among them and the circuit's
order was. Only a shift of the serial stream can occur, because the forwarded clock fixes the first
stage's phase and a divider or word-clock start on the other phase moves every later clock by the
same time. The model shifts its decisions into rx_word in serial order, so the logic bench never
met the circuit's order.

## Fix

The lane's PRBS7 compare, its word order row and the order check of benches/des4to8.sp now read
register bit k as serial bit k, bit 0 first, and allow only a shift of the stream. A0 to A3 are
wired R3, S0, R2, S1. The four des4to8 inputs are identical circuits, so the change moves no load.
benches/des4to8.sp printed the same margins before and after, and the lane's rows moved by at most
0.8 ps and 0.3 mV.

| corner | lane before: PRBS7 errors (256 bits) / order errors (249) | lane after | des4to8.sp before: order errors (97) | des4to8.sp after |
|---|---|---|---|---|
| typ | 60 / 86 | 0 / 0 | 41 | 0 |
| slow | 68 / 102 | 0 / 0 | 44 | 11 |
| slow_cold | 60 / 86 | 0 / 0 | 41 | 0 |
| fast | 60 / 87 | 0 / 0 | 41 | 0 |
| fast_hot | 60 / 87 | 0 / 0 | 41 | 0 |

The lane columns come from `signoff sim signoff/spalatch.toml lane` on commit 4878db0 (before, its
waveforms read again with the serial compare of commit 1c524c9) and on commit a3dca50 (after), with
the extracted 2:1 cell. The des4to8.sp columns are schematic runs of `make bench` on commits 1c524c9
(before) and a3dca50 (after). The 11 recurrence errors at slow after the fix are 4 lost bits, every one in register bit
7: A3 (QEO through its cml2cmos) changes within 3 ps of the word clock's edges with the bench's
10 fF on the word clock (92 ps from the nearest edge at typ). In the lane after the fix, with the
eight word flip-flops on that clock, A3 changes 2 ps from a word clock edge at slow and 108 to 204 ps
at the other corners, with no error. That fault is not mended here and stands in signoff/pending.

The fault at slow was mended by retiming all four bits with flip-flops, which rewired A0 to A3 as R0,
R2, R1, R3 (des4to8-word-clock-edge.md).
