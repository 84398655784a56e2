# des4to8: inputs on the word clock's edge

S0 and S1 (QEE and QEO through their cml2cmos) went straight to des4to8, and rx_retime's two
transparent latches passed S2 and S3 as soon as they settled after their latch had opened. At slow
every des4to8 input therefore changed on the second stage's CML timing, about 645 ps after the
CK625r_a leaf at full rate and over 1 ns at half rate, where the tails are halved and the loads
doubled. The far word clock is divided from tree b by a kit flip-flop, on CMOS timing. A3 (S1) met
the word clock's edge at slow:

| run, slow corner, cells of commit 950b413 | A3 against the word clock edge | errors (bits) |
|---|---|---|
| benches/des4to8.sp, full rate, 10 fF on the word clock | within 3 ps | 4 lost bits, all register bit 7 (104) |
| benches/des4to8_half.sp, half rate, eight word flip-flops | 23.4 ps before it | 0 (105) |
| lane by hand (`python -m lane.run --corner slow --half-at slow`), full rate | 3.1 ps before it | 0 (256) |
| the same, half rate | inside the sampling window, 3.1 ps after it | 0 (128) |

des4to8's transmission-gate latches decide earlier than their internal phases suggest. At slow a
falling A3 that changed 39 to 48 ps after a word clock fall was lost about 100 ps before phase_high
crossed, because the master node lags its input by about 60 ps and the keeper restores it as the
phases close. The lane's row read each input against phase_high alone and showed 153 ps of setup
there. No run carried data through the far deserialiser at half rate.

## Fix

rx_retime now holds four master-slave flip-flops on CK625r_a. Each QE bit is taken one period after
the CK625r_a edge that launched it and each QO bit three quarters of a period after its launch, so
R0 and R2 change after the rise and R1 and R3 after the fall whatever the CML delay, and the word
clock's edges fall between the two groups on CMOS timing at every corner and in both modes. des4to8
takes A0 to A3 = R0, R2, R1, R3, which is serial order. The local clock and each output have two
inverter stages, to place the groups midway between the sampling windows. With one stage each, a
copy of benches/des4to8.sp with eight inverter loads on the word clock kept 99 ps of hold at slow,
and with two it kept 203 ps. The change costs 88 MOS a lane in place of 16 and about 80 uA at typ
(benches/des4to8.sp, retiming flip-flops and des4to8 together).

The margin rows now read each des4to8 input against the window from the word clock's edge to the
later crossing of des4to8's two internal phases (lane/margins.py, lane/deserialiser.py).

| corner | des4to8 setup / hold, full rate, ps | the same, half rate, ps |
|---|---|---|
| typ | 330 / 262 | 731 / 661 |
| slow | 303 / 223 | 705 / 621 |
| slow_cold | 303 / 211 | 706 / 609 |
| fast | 347 / 311 | 752 / 708 |
| fast_hot | 348 / 318 | 747 / 719 |

These are schematic runs on commit 5045265 with eight kit flip-flops on the word clock: full rate
from benches/des4to8.sp (`tools/ngrun.py`), half rate from `signoff sim signoff/spalatch.toml
des4to8_half`. No word error was counted at any corner (113 bits at full rate, 105 at half rate).

In the lane (`signoff sim signoff/spalatch.toml lane` on commit 5045265, extracted 2:1 cell) the
retiming flip-flops, des4to8 and the word register kept 276 to 338 ps of setup and 237 to 330 ps of
hold over the five corners, with no error in 256 bits, and at slow in half-speed mode 679 ps and
650 ps, with no error in 128 bits. The energy rose by 0.03 pJ/bit at every corner, and no other row
moved by more than 3.0 ps.
