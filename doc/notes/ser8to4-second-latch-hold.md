# ser8to4: hold race at the second latches

In the first version every latch took its clock from CK through two inverters. The second latches (D4 to D7, open while CK is low) then closed only 13 ps before the launch flip-flops moved D4 to D7 (benches/ser8to4.sp, typ, schematic). CK is the Q output of the word-clock flip-flop and also carries the eight launch flip-flops, so its edge takes about 340 ps and the internal clock crossed late. The second latches and the selectors now take their clock from CKB, which the kit flip-flop drives one inverter ahead of Q, and the margin (in_hold_ps) is 169 ps at typ and 118 ps at fast.
