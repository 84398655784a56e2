# mcml_mux2: the drawn cell

layout/mux2.py draws mcml_mux2 with its clock buffer in klayout.db from the kit's PCells, and
`make layout` writes build/layout/mcml_mux2.gds. The cell is 112.20 um wide and 59.70 um high
(6698 um2). signoff/mcml_mux2.toml judges it with DRC, LVS and the extracted netlist.

## Floorplan

Five blocks stand side by side, from left to right the D1 master latch (xl1), the selector, the
clock buffer, the D2 slave (xl2s) and the D2 master (xl2m). Every block has the same rows, from the
bottom up:

| row | contents |
|---|---|
| VSS strap, 0 to 2 um | Metal1, Metal2 and Metal4, substrate ties every 3.2 um |
| tails, 3 to 7 um | the block's tail as one array of 0.5 um fingers, a shorted dummy finger at each end |
| clock row, 9 to 13 um | the clock pair (the buffer's input pair in the buffer block) |
| data row, 16 to 20 um | the data and hold pairs (the selector's input pairs, nothing in the buffer) |
| resistor band, 27 to 47 um | the rsil segments of the loads and the gate filter, the filter's cap_cmim over them |
| PMOS row, 50 to 54 um (56 um in the buffer) | the HALF bypass devices |
| VDD strap, 57.6 to 59.6 um | Metal1 to Metal4 over a row of n-well ties |

Each matched pair is drawn as A B B A, each device in two multi-finger halves, and the two sides of
every load are interleaved segment by segment. With an odd finger count (latch data pair 5, latch
clock pair 7, buffer input pair 3) the halves differ by one finger, so the centroids of the two
devices lie one finger pitch (0.51 um) apart.

Metal2 tracks run over the rows, one for each net of the row. Metal3 risers join a net's tracks
within its block, and Metal4 lines join the blocks. The two blocks left of the buffer are drawn
mirrored, so every clock row sits on the side of its block nearer the buffer. The buffer's outputs
leave at its centre (x = 54.1 and 56.1 um), and the clock pairs sit 17.7 um (selector) and 16.3 um
(xl2s) from that point, then 37.3 um (xl1) and 39.3 um (xl2m). ckp and ckn each run 79.2 um of
0.3 um Metal4 over the clock rows, which is about 25 ohm, so the taps differ in arrival by well
under 1 ps. The latch output lines and the spine run as mirror pairs about the clock row, their
centres at least 2.2 um apart, to keep the coupling between the two sides of a pair small.

The filter capacitors sit over the resistor bands. Their bottom plates reach VSS through a Metal4
line at 36 um, and each top plate reaches its tail gate through a TopMetal1 tab and a Metal5 island
below the band. The buffer's current paths (common-mode node, loads, tail top and outputs, up to
1.3 mA at fast) run on 0.6 um tracks and lanes with two vias at each landing and 0.9 um stubs at its
1 um segments. The supply risers are 1.2 um wide with three vias at each landing.

## Ports

| port | layer | place |
|---|---|---|
| VDD | Metal2 | top strap |
| VSS | Metal2 | bottom strap |
| HALF, VBN, D1_P, D1_N | Metal4 | left edge |
| D2_P, D2_N | Metal4 | right edge |
| CK_P, CK_N | Metal3 | bottom edge, under the buffer |
| Y_P, Y_N | Metal3 | bottom edge, under the selector |

The nets that benches probe are labelled in the top cell as well: ckp, ckn, q1_p, q1_n, q2_p, q2_n,
m2_p, m2_n (Metal4) and st, the selector's tail top (Metal2).

## Extracted wiring

Wiring capacitance of each net in the extracted netlist (`signoff extract signoff/mcml_mux2.toml`,
capacitance only), summed over every coupling capacitor of the net, against the estimates that the
schematic carried until this layout:

| net | extracted (fF) | of which to VSS (fF) | estimate (fF) |
|---|---|---|---|
| ckp | 29.9 | 8.3 | 8 |
| ckn | 27.4 | 9.2 | 8 |
| q1_p, q1_n | 18.1, 17.2 | 3.9, 4.7 | 3 |
| q2_p, q2_n | 19.3, 20.0 | 3.9, 6.0 | 3 |
| m2_p, m2_n | 18.8, 17.0 | 4.1, 4.8 | 3 |
| Y_P, Y_N | 8.8, 9.5 | 1.3, 1.9 | none in the cell |

The spine is 79 um long and every latch output runs 20 to 50 um between blocks, so the estimates
were low by three to six times. Of the spine's figure, 4.3 fF lies between ckp and ckn, and about
2 fF lies between the two sides of each latch output. The whole cell has 744.7 fF of wiring
(signoff's figure mcml_mux2.wiring_fF).

## The extracted cell in the 2:1 bench

benches/mux2.sp was run on the extracted netlist in place of the three cell files, with
`.options klu`, at every corner (a copy of the deck under build/, `tools/ngrun.py`), and on the
schematic without the wire estimates. Bits were compared with `python -m lane.bitcheck mux2_out.txt
--ui 400e-12`. The delay is the mean shift of the output's zero crossings, and the spread is the
range of those crossings within the bit (data-dependent jitter).

| corner | errors, extracted | output swing (V), extracted / schematic | selector tail top (V), extracted / schematic | delay added (ps) | crossing spread (ps), schematic / extracted |
|---|---|---|---|---|---|
| typ | 0 of 149 | 1.166 / 1.165 | 0.300 / 0.306 | 20.6 | 9.6 / 15.3 |
| slow | 0 of 149 | 1.176 / 1.178 | 0.265 / 0.270 | 29.7 | 14.9 / 21.0 |
| slow_cold | 0 of 149 | 1.169 / 1.169 | 0.166 / 0.173 | 20.0 | 6.4 / 11.7 |
| fast | 0 of 149 | 1.141 / 1.141 | 0.356 / 0.360 | 14.0 | 6.8 / 9.8 |
| fast_hot | 0 of 149 | 1.210 / 1.218 | 0.436 / 0.439 | 21.7 | 16.5 / 22.0 |

Against the schematic that still carried the wire estimates, the extracted cell is 18.7 ps later at
typ. The supply current stays within 0.3 % of the schematic's (3.84 mA at fast). benches/mux2half.sp
on the extracted cell at slow (HALF = 1, 1.25 Gb/s) gave 0 errors in 155 bits and 1.159 V of swing.
