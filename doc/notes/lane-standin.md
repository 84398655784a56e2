# Lane deck on stand-ins

`make lane-standin` runs the lane deck with every block of standin/ in place of cells/. It checks
the deck, its stimulus and the lane bench's measurements, and is never signed off. The kit's
flip-flops and the clock loads stay on transistors, and the codes come from the block runs of
cells/, so the run is not much shorter than the transistor lane. Two stale stand-ins stopped it.

## Near word clock a CK625 period late

At typ the run stopped at the word clock check with "the near word clock is 1.15 ns off the word
sources' timing". The near word clock first rose at 9.95 ns, where the word sources expect 8.8 ns.

The stand-ins carry the clocks with almost no delay (about 20 ps from the I source to rank 2),
while the deck's reset times are set for the cells. The dividers left reset in a low phase of I,
and a CK625 edge reached the word flip-flop about 0.1 ns after RSTB rose, within the flip-flop's
recovery time, so the flip-flop took the next edge, 1.6 ns later.

The clk_rx_in stand-in now delays both near clocks (I and Q) by 200 ps through a matched lossless
line, as the deskew and rx_replica stand-ins do. The dividers still leave reset in a low phase of I
(about 0.1 ns after I falls and 0.3 ns before it rises), and the CK625 edge reaches the word
flip-flop about 0.3 ns after RSTB. I and Q move together, so the forwarded clock keeps its place
against the data. In a scratch run of the deck to 14 ns at typ the near word clock first rose at
8.54 ns.

## ser8to4 halves in the wrong phase

The run then stopped in the rank-1 margin measurement ("O2 does not change between the word-clock
edge at 24.547 ns and its sample"). The ser8to4 stand-in still showed D0 to D3 while CK was high
and D4 to D7 while it was low. The cell shows D0 to D3 while CK is low and D4 to D7, held from the
half before, while CK is high, which is what lane/margins.py reads. The bits on the line were right,
only half a word earlier, so the PRBS compare had passed.

The stand-in now latches and selects as the cell does. It takes every clock from CK against half
the supply, because CKB leads CK and the outputs then changed about 60 ps ahead of the word clock's
edge. tests/test_standin.py checks the phases on the stand-in alone, and that every stand-in has
its cell's ports in the same order.

## Present run

`make lane-standin CORNER=typ` at commit e07f0aa ran to its end: no PRBS7 errors in 256 bits and
no far word order errors in 249, in 1,196 CPU s (351 s of block runs for the codes, 846 s of the
stand-in deck). Its timing figures describe the stand-ins, not the design. The second-stage demux12
setup of -26 ps, for example, comes from a stand-in latch without clock-to-output delay.
