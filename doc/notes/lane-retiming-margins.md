# Retiming margins in the lane

The lane bench measures setup and hold at the four retiming boundaries on its own waveforms, so the
rows no longer need the four block benches at every corner. benches/lane.sp writes the data and clock
nodes to lane_margins.txt, and lane/margins.py applies the block benches' definitions to them over the
lane's compare window (20.2 ns to 3.2 ns before the end of the run). An edge that a bench would look
up but that is missing raises an error, so the lane bench then fails.

| lane figure | block bench | data | clock | edges |
|---|---|---|---|---|
| rank2_setup_ps, rank2_hold_ps | muxtree | r1a, r1b | xrank2 ckp - ckn | rises within 800 ps of each data crossing |
| rank1_setup_ps, rank1_hold_ps | ser8to4 | o0 to o3 where the sent bit changes | xrank1a ckp - ckn | first rise after each ck312 edge, last rise before the crossing |
| demux2_setup_ps, demux2_hold_ps | demux | qe, qo | xdemux2a and xdemux2b ckp - ckn | every crossing, 50 ps guards, worst of both cells |
| des4to8_setup_ps, des4to8_hold_ps | des4to8 | s0 to s3, des4to8's inputs a0 to a3, q0 to q7 | xretime.clk, fck312 with xdes.phase_high and phase_low, fck312 | s0 and s2 against the rise, s1 and s3 against the fall; each input against the window from the fck312 edge to the later phase crossing; q0 to q7 against the rise; worst of the three parts |
| des4to8_order_errors | des4to8 | q0 to q7, 100 ps before each fck312 rise | | PRBS7 recurrence, register bit k read as serial bit k |

The lane checks 249 bits for the word order (32 words) where the bench checks 97. The recurrence b(n)
= b(n-6) xor b(n-7) also holds for a stream of zeros, which only lane.prbs7_errors catches.

## Lane against the block benches

All figures are from the schematic on the cells of commit febfb4b, in ps, setup / hold. The lane ran
at the deskew and offset codes that the logic trained on the model (8 and +11 at typ, 6 and +3 at
slow, 7 and -2 at fast_hot).

| boundary | typ lane | typ bench | slow lane | slow bench | fast_hot lane | fast_hot bench |
|---|---|---|---|---|---|---|
| rank 2 | 465 / 324 | 460 / 330 | 342 / 431 | 334 / 451 | 438 / 347 | 432 / 347 |
| rank 1 | 1116 / 461 | 1091 / 491 | 914 / 654 | 877 / 697 | 1240 / 349 | 1219 / 372 |
| second-stage demux12 | 406 / 369 | 469 / 301 | 560 / 179 | 649 / 98 | 339 / 433 | 405 / 363 |
| des4to8 and its retiming | 318 / 155 | 292 / 217 | 294 / 140 | 247 / 232 | 282 / 232 | 265 / 260 |

The second-stage demux12 differs most. In the lane, mcml_div2 takes its clock from the DIV tap at the
root of rx_ck1250tree, one stage ahead of leaf 0, which clocks the first-stage cell. benches/demux.sp
drives the divider and the first stage from equal ideal sources. benches/ck1250tree_taps.sp, the tree
with the lane's loads, puts the DIV crossing 68, 91 and 73 ps ahead of leaf 0 at typ, slow and
fast_hot. The lane's second-stage clocks are ahead of QE and QO by about as much: hold grows by 68, 81
and 70 ps and setup falls by 63, 89 and 66 ps. The 98 ps hold of the block bench at slow is 179 ps in
the lane.

The des4to8 hold is set by R3 against the des4to8 sampling phase in both benches. In the lane fck312
rises 38, 48 and 32 ps later against the CK625r_a rise, and the latest phase_high crossing comes 50,
56 and 27 ps later. The lane loads fck312 with the eight word-register clock pins (kit inverters),
where the block bench has a 10 fF estimate. That load is the likely cause, but no run has separated
it. Rank 1 keeps 21 to 37 ps more setup and 23 to 43 ps less hold in the lane, which has not been
traced. The bench drives the CK625 tree from a source with 1375 ohm legs, the lane from mcml_div2.
