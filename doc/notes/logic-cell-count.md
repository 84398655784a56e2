# Logic: cells and depth of the far die's logic

A trial of the kit's stock flow on far_top of commit f7e0926 counted 19,966 cells after synthesis and
left -6.6 ns of setup slack after placement at slow, on deskew_search's result and failed registers
(design review, R40). The search judged a whole threshold in one pass: sixteen majority votes over
eight lanes, two shared windows with their popcounts and four priority encoders, all between two
word clocks. The far die's logic has been made shallower and smaller without changing what it does,
except in the one case given under What moved.

## Counts

Cells are counted after `synth -flatten`, `dfflibmap` and `abc` on the kit's slow Liberty
(sg13g2_stdcell, 1.08 V, 125 C), as `make logic-synth` prints them, this change at commit f3819ce.
The stock flow maps with its own speed script against the 3.2 ns clock and buffers as it goes, so it
counts more cells from the same RTL. That count is given as well (yosys with the flow's
abc_speed.script, -D 3200, a buf_4 driver and a 6 fF load).

| die | commit 44d8fb0, cells | flip-flops | speed mapping | this change, cells | flip-flops | speed mapping |
|---|---|---|---|---|---|---|
| far_top | 15,485 | 2,719 | 20,305 | 12,070 | 2,808 | 15,340 |
| near_top | 3,302 | 833 | 3,326 | 3,274 | 834 | 3,376 |

Per module, synthesised with the hierarchy kept (the sums are larger than the flat counts, because
flattening shares the two PRBS checkers' history and folds their constant pattern select):

| module (far die) | instances | cells each before | flip-flops | cells each after | flip-flops |
|---|---|---|---|---|---|
| deskew_search | 1 | 3,972 | 350 | 2,255 | 415 |
| offset_cal | 8, now 4 | 560 | 62 | 722 | 101 |
| rx_gearbox | 8 | 367 | 58 | 304 | 66 |
| prbs_check | 16 | 135 | 15 | 135 | 15 |
| far_top's own logic | 1 | 2,489 | 1,242 | 2,924 | 1,290 |
| regs, train_seq, mode_ctrl | 1 each | 719 | 47 | 722 | 51 |

The largest register arrays before the change were the bus-side synchronisers (about 660
flip-flops, of which the error counts take 256, the offset codes 192, and the reasons and the slips
64 each), offset_cal's state (8 x 62),
the gearboxes' windows and words (8 x 48), the pass maps (2 x 8 x 16), the error counters with their
Gray copies (256) and rx_data (128). The widest logic was the search's judgement, offset_cal's
16-bit popcount, 10-bit accumulator, absolute difference and bisection adders in each of eight lanes,
and each gearbox's sixteen 16-bit preamble comparisons with a 16-way barrel shifter. On the near die
tx_gearbox holds 596 of the 833 flip-flops (its FIFO is 4 x 8 x 16 bits).

## Changes

### Deskew search

Every threshold after the first is judged as its codes come in. Each code's shared pass
(the AND over the lanes still in the search) updates that side's window, kept as its lowest and
highest code, its width and whether it reaches code 0, which is all the judgement and the final code
use. The first threshold also decides which lanes are left out, so its pass maps are kept and walked
a code a clock once both sides are in: 16 clocks for the majority vote, then 16 for the windows over
the lanes that are left. The walks run while the next threshold (first plus DESKEW_THRESHOLD_STEP,
the only step the old search could take from there) settles and counts, so the thresholds are
measured on the same word clocks as before. A first threshold that ends the search stops that count
when its judgement is in, at most 31 clocks after the old search stopped. The judgement of a later
threshold is split over two clocks: the windows are committed on the clock after the last count, and
the next threshold is chosen at the word clock, as before. A time-out takes the result from the
windows of the clock before, so one that lands on a judging word leaves the last count out, as before.
Each lane's threshold code is formed in sign and magnitude.

### Offset calibration

Even and odd lanes calibrate in turn, so one calibration now serves each pair of lanes
and holds the other lane's code and failure. The vote is judged on five-bit counts. On the clock
between a vote's last two words the word's ones are registered, together with the counts that the
last word must reach to put the vote above half, within 256 of the first vote or below it, and the
two candidate centres of the last step. This relies on word_en alternating, as it does on the far die, and tb/offset_cal_tb.sv now
drives it so.

### Receive gearbox

The word at the slip is shifted by the byte first. The first eight slips of a word lie a
byte higher in the window of the clock before, so they are compared there with the last eight and
kept for a clock. A confirming word is the preamble itself, so the shifter no longer waits for the
match.

### Schedule and checkers

In train_seq, whether the count stands on a guard, inside the body or on the phase's last
word is registered with the count. In far_top the PRBS checkers' error flags are registered on the
off clock, and the deskew search decides its pass-map write a clock ahead.

No path is a multicycle path. The values registered on the off clock are computed in one clock from
operands that the RTL holds for two, and are used at the next word clock.

## What moved

With model/params/typ.txt, `make logic` passes the same 18 cases with the same wake counts (26, 26
and 27 word clocks) and no unknown output after reset, and `python -m model.run --corner typ --params
model/params/typ.txt` prints the same figures as commit 44d8fb0, including deskew_code 4,
deskew_code_half 4, every offset code and wake_word_clocks 28 (both runs at commits 5d51ca1 and
f3819ce, model).
Four side-by-side benches of the old and new modules under random inputs, kept outside the
repository, gave no difference: deskew_search over 6,000 searches with random eyes, lane sets,
trims and time-outs (65 of them on a judging word), offset_cal over 3.2 million clocks, rx_gearbox
over 2 million clocks and train_seq over 20 million clocks. The search's busy flag may stay up to 31
clocks longer, as above.

One case differs by design and was not simulated: a training cut short while the odd lanes calibrate
(EN low, then a new training) used to let their calibrations run on through the next even phase. Now
the odd lanes keep the code they had until their own calibration restarts. Only their trim during the
even lanes' calibration differs, and nothing samples them then.

## Timing estimate

The flow itself was not run. Two estimates were made with OpenROAD's timer (OpenSTA) on the slow
Liberty, each on the die's netlist mapped with the flow's speed script.

The first shows the depth of the logic alone. The netlist is not placed, so wires carry no load, and
repair_design (fanout at most 8) and repair_timing are run with ideal clocks, the fast clock (fck312,
ck312) at 3.2 ns, the bus clock (bus_clk, host_clk) at 6.4 ns and asynchronous to it, and a 5 % late
derate.

| die, commit | worst setup slack, ns | total, ns | failing endpoints | longest path |
|---|---|---|---|---|
| far_top, 44d8fb0 | -6.08 | -1,283 | more than 400 | search.pass_map to search.result, 9.09 ns |
| far_top, f3819ce | -0.17 | -3.7 | 44 | search.kept to deskew_failed, 3.13 ns |
| near_top, f3819ce | 0.00 | 0 | 0 | |

At f3819ce the failing endpoints are the search's failed, kept and threshold registers (the end of
the majority walk and the judgement), offset_cal's value and need_near, the schedule's count and one
error counter. Each misses by at most 0.17 ns.

The second estimate maps each die with the flow's speed script, places it with
OpenROAD (40 % utilisation, density 0.6, timing-driven global placement), estimates wires from the
placement and runs repair_design and repair_timing with the same clocks and derate.

| die, commit | worst setup slack, ns | total, ns | failing endpoints |
|---|---|---|---|
| far_top, 44d8fb0 | -8.36 | -6,099 | 1,490 |
| far_top, 5d51ca1 | -1.03 | -533 | 1,058 |
| far_top, f3819ce | -1.76 | -561 | 1,063 |
| near_top, 44d8fb0 | 0.00 | 0 | 0 |
| near_top, f3819ce | 0.00 | 0 | 0 |

On commit 44d8fb0 the estimate is 1.8 ns worse than the stock flow's trial (-6.6 ns), so it is
pessimistic, and it moves by some tenths of a nanosecond between runs of nearly the same netlist: the
worst path at f3819ce ends in one gate that drives a long wire for 1.5 ns. The far die does not close
in it yet. Its failing paths are spread over offset_cal's vote arithmetic and popcount, the PRBS
checkers, the search's windows, the gearboxes' match logic, the error counters and the schedule's
count, each 3.5 to 4.2 ns long in the estimate, of which 1 to 1.5 ns is buffer trees on nets of high
fanout (word_en, the pair select, the search's state). Whether the stock flow closes them is for its
own run to show. Each placed far_top estimate cost 150 to 250 CPU s and each unplaced one about 20 s;
near_top took about 6 s in either.
