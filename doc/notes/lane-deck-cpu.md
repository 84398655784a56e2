# Lane deck: CPU of the transistor run

The lane deck spends most of its time loading devices: about 2,000 PSP MOS, 1,043 rsil segments and
6,252 capacitors of the four extracted 2:1 cells, times some 48,000 Newton iterations at typ. Two
cuts were measured on the whole lane bench at typ and slow, and one of them was kept.

tools/merge_fingers.py moves every coupling capacitor of the extraction under 0.1 fF to VSS at both
of its nets (`--ground-below 0.1f` in `make layout`). Capacitors on the same two nets are summed, so
each net keeps its total capacitance, and the script stops if any net's total changes. A cell keeps
461 of its 1,313 coupling capacitors and gets one capacitor to VSS for each of its 250 nets, 711 in
place of 1,563. The grounded couplings add up to 15.4 fF of the cell's 744.7 fF. No named net moves
more than 4.7 % of its own total to ground, and the nets between rsil segments, which hold about
1 fF each, move up to 20 %. `signoff run signoff/mcml_mux2.toml` on the reduced netlist ended in
SIGNOFF PASS, with 760.1 fF of wiring in the pex check. That run took 119.6 CPU s.

The deck runs at a truncation tolerance of 14 (`.options trtol=14`, twice ngspice's default). It cut
the deck's rejected time points by 44 % and its iterations by 20 % at typ (13 % at slow). Against the
capacitors alone it moved des4to8's setup margin by 2.0 ps and the late rising-edge margin at the latch
input by 1.7 ps at slow, and the eye height by 0.9 mV. Each of these is under 1.5 % of its figure and
far from its row, so the accuracy is taken as enough for the lane's figures.

## Runs

| run | what ran | files |
|---|---|---|
| before | `signoff sim signoff/spalatch.toml lane --corner CORNER` | commit dac7757 |
| both | the same | commit 0fb78f9, the reduced extraction and trtol=14 |
| capacitors | ngspice alone on the deck of run "both" with the trtol line removed, measured by lane/run.py's measure and retiming_margins | commit 0fb78f9 less trtol, the files of commit 1576088 |

Every run used the extracted 2:1 cell, one ngspice job, on the shared machine. Training on the model
gave the same codes in every run (deskew 4 and offset +2 at typ, deskew 10 and offset +2 at slow), so
run "capacitors" ran on those codes without a model of its own. Its model figures are those of run
"both", whose block runs saw the same netlist.

## Figures

| figure | typ before | typ capacitors | typ both | slow before | slow capacitors | slow both |
|---|---|---|---|---|---|---|
| PRBS7 errors (bits) | 0 (256) | 0 (256) | 0 (256) | 0 (256) | 0 (256) | 0 (256) |
| eye height, mV | 535.79 | 535.77 | 535.74 | 536.59 | 536.59 | 535.72 |
| eye width, UI | 0.9575 | 0.9575 | 0.9575 | 0.9000 | 0.8975 | 0.9000 |
| energy, pJ/bit | 25.922 | 25.922 | 25.923 | 17.384 | 17.384 | 17.384 |
| latch eye width, ps | 358.70 | 359.68 | 359.81 | 284.87 | 285.55 | 284.81 |
| centre, rise / fall, ps | 1.95 / -3.85 | 1.82 / -3.69 | 1.76 / -3.83 | 66.91 / 55.04 | 66.77 / 55.00 | 66.93 / 54.92 |
| margin early / late, rise, ps | 180.62 / 179.91 | 180.99 / 180.23 | 181.00 / 179.64 | 208.59 / 77.57 | 208.77 / 78.17 | 208.43 / 76.44 |
| margin early / late, fall, ps | 178.46 / 187.65 | 178.83 / 187.08 | 179.18 / 187.41 | 208.19 / 99.64 | 208.29 / 99.96 | 209.03 / 100.40 |
| rank 2 setup / hold, ps | 429.57 / 355.47 | 429.73 / 355.48 | 429.15 / 355.72 | 292.78 / 477.93 | 292.91 / 478.02 | 292.83 / 478.04 |
| rank 1 setup / hold, ps | 1120.03 / 456.57 | 1119.25 / 457.48 | 1118.77 / 458.55 | 921.08 / 647.08 | 921.87 / 647.08 | 921.80 / 647.80 |
| demux2 setup / hold, ps | 387.39 / 385.65 | 387.39 / 385.20 | 388.35 / 385.33 | 530.59 / 204.19 | 531.19 / 204.49 | 531.42 / 203.28 |
| des4to8 setup / hold, ps | 222.82 / 189.46 | 222.57 / 189.53 | 221.87 / 190.78 | 148.72 / 298.10 | 147.94 / 298.12 | 149.95 / 298.34 |
| far word order errors | 0 | 0 | 0 | 0 | 0 | 0 |
| model against transistors, worst margin, % | 4.78 | | 4.83 | 16.81 | | 17.21 |

With the capacitors reduced, every timing figure stays within 1 ps of the run before (the largest
move is 0.97 ps, the latch eye width at typ), the eye height within 0.02 mV and the energy within
0.001 %. The eye width at slow dropped by one step of its 1 ps grid. The model's parameters moved
by 0.03 ps at most.

## CPU

| | typ before | typ capacitors | typ both | slow before | slow capacitors | slow both |
|---|---|---|---|---|---|---|
| operating-point ramp step, ps | 250 | 250 | 250 | 125 (250 failed) | 250 | 250 |
| Newton iterations of the transient | 48,635 | 48,439 | 38,947 | 41,707 | 41,600 | 36,392 |
| time points (rejected) | 12,363 (2,979) | 12,304 (2,921) | 9,531 (1,658) | 10,895 (2,248) | 10,867 (2,236) | 9,248 (1,514) |
| deck's ngspice analysis, CPU s | 1,691 | 1,637 | 1,478 | 1,592 | 1,456 | 1,425 |
| model's block runs, training and margins, CPU s | 494 | | 346 | 478 | | 323 |
| whole bench (cpu_s), CPU s | 2,188 | | 1,817 | 2,085 | | 1,746 |

At slow the run before first tried the 250 ps ramp, which failed after 98 CPU s with a time step too
small at RSTB, and its 1,592 s include that attempt. Both later runs got through on the first ramp,
so whether the 250 ps ramp passes at slow hangs on details as small as these capacitors. The model's
block runs took 415 and 273 CPU s of ngspice at typ in the runs before and after with parameters
that agree within 0.03 ps, so the shared machine's load alone moved those decks by about a third.

The reduced capacitors save about 3 % of the deck (54 CPU s at typ, and 38 s at slow against the
ramp that got through before) and take as many iterations as before, so the saving is in the load of each iteration. That is within the spread of the machine.
The deck still costs about 1,450 to 1,650 CPU s a corner.

## Relative tolerance

The deck also runs at a relative tolerance of 2e-3 (`.options trtol=14 reltol=2e-3`). On the whole lane
bench it took 21 % fewer Newton iterations at typ and 18 % fewer at slow than the deck at trtol=14 alone
(branch reltol against the two-core CI run of commit 007cc3d), and at fast_hot 31,034 against 38,383
(`signoff sim signoff/spalatch.toml lane --corner fast_hot` on the deck of commit 44d8fb0 with the option
added, against the fast_hot lane of the CI run of commit 44d8fb0), 1,345 CPU s for the whole bench against
1,640. The trained codes were the same at the three corners. The largest moves were in des4to8's setup
margin (+2.6 ps at slow and at fast_hot, 152 and 181 ps against the 100 ps row) and the early rising-edge
margin at the latch input (+1.0 ps at fast_hot). The eye height moved by 0.9 mV at most and the energy
by 0.004 %. The idle bench, which runs the same deck, read 0.3235 mW with its two ramps 0.36 % apart at
fast_hot, against 0.3237 mW and 0.29 % before, in 164 CPU s against 196.
