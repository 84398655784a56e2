# mcml_div2 settles at balance at fast_hot

Clocked from a tree tap in benches/clktree.sp at fast_hot, both dividers toggled weakly for about
1 ns after RST fell and then decayed to a few mV on QA, at a common mode of 0.98 V. The tap and the
divider's own clock were the same as in benches/div2.sp, where the divider did divide: 0.54 V
differential at 0.97 V on the tap, 0.32 V at 0.93 to 0.97 V out of the 12-unit clock buffer. The
clock drive was therefore not the cause, and a 16-unit buffer changed nothing (QA still fell to 3 mV).

The cause is the loop gain of the latch pair. The 2:1 cell's latch has a small hold pair (8 um), and
at fast_hot the growth of a small difference during hold no longer makes up for its loss while the
next latch tracks. The balanced state (QA = QB = 0) is then stable under the clock, beside the
dividing state. A divider that leaves reset through a good kick, as in benches/div2.sp, divides. One
that comes out near balance, as on the tree taps, settles there. A sign of the same weakness was the
free run on a held clock, which at fast_hot had only 0.10 V of swing against 0.41 V or more elsewhere.

The divider now has its own copy of the latch with a hold pair twice as wide (16 um, 4 fingers). Its
tail current and loads are unchanged, so the divider draws 1.46 mA at typ as before (1.45 mA,
benches/div2.sp, schematic). The wider pair loads the outputs more, and the clock-to-QA delay at typ
went from 131 to 149 ps. A 12 um hold pair also divided on the tree at fast_hot, but QA took about
1 ns longer to reach full swing, so 16 um was kept for margin. In benches/clktree.sp the far
divider's QA now peaks at 0.51 V or more at every corner, and the near divider's CK625 leaf at 0.58 V
or more. With half=1 and a 625 MHz clock, both dividers run at 312.5 MHz with 0.50 V or more of QA
peak at every corner.
