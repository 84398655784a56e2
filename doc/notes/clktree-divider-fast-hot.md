# clktree bench: both dividers stop at fast_hot

At fast_hot, benches/clktree.sp printed a CK625 slew of 84 ps against 148 ps at fast and 198 ps at
typ. The near divider (xdivn) toggles for about 1 ns after RST falls at 0.75 ns, and its QA then
decays to a few mV of differential swing at a common mode of 0.98 V, which it keeps to the end of the
run. The far divider (xdivf) does the same (QA within 64 mV after 1.5 ns). Both are clocked by a tree
tap that swings 0.53 V differential at a common mode of 0.97 V, and the divider's own clock buffer
passes 0.32 V. The leaf of the near CK625 tree then carries only the decaying wiggle, whose crossings
gave the 84 ps slew and a 2 ps skew. The far CMOS trees still toggled, because their converters
amplify the wiggle, so their skew and slew looked normal.

The divider's clock buffer went from 8 to 12 units after it stopped dividing at fast_hot in
benches/div2.sp, where the clock comes from an ideal source through 458 ohm. Driven from the tree taps,
12 units are still not enough at fast_hot. The buffer was not the cause: the divider's latches had
too little loop gain there, and doubling their hold pair mended it (doc/notes/mcml_div2-fast-hot.md).
Both dividers now divide in this bench at all five corners.

The bench now checks the differential peak of the I, CK1250r and CK625 leaves and of the far
divider's QA between 2.2 and 4.6 ns. If any stays under 0.2 V, the run stops with an error line and
prints no figures.
