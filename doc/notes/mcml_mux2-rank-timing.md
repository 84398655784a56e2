# Rank-1 to rank-2 hold margin is small at slow

With CK625 taken from the divider's QA as planned, the time from an I edge at the clock input to
the rank-1 outputs changing is 466 ps at fast, 641 ps at typ and 885 ps at slow, because the CK625
path holds clk_rx_in, the I tree, the divider, cml2cmos and the CMOS tree. Rank 2 samples on the next
I edge, so at its CK pins the setup and hold are 331 and 466 ps at fast, 155 and 641 ps at typ, and
711 and 85 ps at slow (benches/muxtree.sp, schematic). The slow case has wrapped past a full I
period, and rank 2's own clock buffer (60 ps at slow) leaves only about 25 ps of hold at its
latches. The bits were still taken correctly at all three corners in that bench. Taking CK625 from
QB instead gives 293 and 494 ps at slow (run as a variant of the same bench), but by the same
arithmetic about 70 ps of hold at fast. The spread of 420 ps over corners is centred in the I period
only if the CK625 path loses about 280 ps, or if QB is used with about 120 ps more delay.

The CK625 tree is now CML and still fed from QA, which removes the converter and the CMOS stages from
the path. Rank 1 changes 269 to 483 ps after the I edge over the five corners, with at least 233 ps
of setup and hold at rank 2's latches (doc/notes/tx_ck625tree-divider-phase.md).
