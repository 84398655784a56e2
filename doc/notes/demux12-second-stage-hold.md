# demux12: second-stage hold at slow

The sign-off run of commit 7dedb57 gave 97.6 ps of hold at the QO cell of the second stage at slow,
against the 100 ps row (benches/demux.sp, schematic). The divider's latches had just been given a
hold pair twice as wide to divide at fast_hot (mcml_div2-fast-hot.md), which moved the CK625r edges
about 18 ps later. Setup at slow was 649 ps, so the second stage sampled late in its 800 ps bit.
Halving the second-stage cells for energy (lane-energy-second-stage.md) then took their hold at slow
to 74.3 ps (QO) and 97.4 ps (QE), because their 8-unit clock buffer is slower.

Two ways of moving the clock were tried at slow with the half-size cells. Leaf inverters three times
as wide in rx_ck625tree gained only 5 ps, so the tree's delay is not in its leaves. A 16-unit clock
buffer in the half-size cells gave back the 23 ps and no more, at 0.4 mA a cell.

The first stage now holds its data back instead. Four cap_cmim of 50 fF on QE and QO delay them by
about 54 ps at slow, so the second stage samples nearer the middle of the bit. The caps sit in
demux12_hold beside the first stage (they sat in demux12 under a qdelay parameter
until demux12-netlister-if.md). On the second stage's outputs the same caps would delay the bits into des4to8: with them there, its setup
at slow fell to 96 ps and the word order broke (12 errors in benches/des4to8.sp).

| corner | second-stage setup / hold, worst cell, ps | des4to8 setup / hold, worst flip-flop, ps | word order errors (97 bits) |
|---|---|---|---|
| typ | 447.6 / 322.9 | 251.2 / 220.6 | 0 |
| slow | 609.8 / 128.2 | 189.4 / 291.4 | 0 |
| slow_cold | 555.6 / 207.8 | 304.8 / 161.5 | 0 |
| fast | 335.1 / 449.0 | 288.5 / 272.4 | 0 |
| fast_hot | 390.6 / 377.8 | 216.2 / 258.8 | 0 |

All figures come from benches/demux.sp and benches/des4to8.sp on the schematic, with the cells of
commit 203e687. The first stage's own setup and hold stayed at 162 ps or more.

With the caps in place, the transient operating point of benches/farclk.sp failed at typ, and that of
benches/demux.sp at fast with the half-size cells. Both benches now start the deskew's reference line
IB at 0.55 V (the demux bench at the high supply only). The farclk start converged in a 20 ps
transient at all five corners, and the demux bench ran at all five.

The lane bench measures the same boundaries on its own waveforms. At slow on commit 029039a
(deskew code 13, offset code 0) it gave a second-stage setup and hold of 519.2 and 210.6 ps and a
des4to8 setup and hold of 234.6 and 202.0 ps, with no word order error in 249 bits and no PRBS7
error in 256 bits. At typ on the same commit (deskew code 10, offset code +1) the lane deck's
transient operating point failed (time step too small), so the lane gave no figures there. On
commit 203e687, with deskew code 8, it had run at typ.
