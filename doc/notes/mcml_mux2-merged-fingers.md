# mcml_mux2: merged fingers in the extracted netlist

Magic writes one MOS instance for every finger of the drawn cell, 236 in all, where the cell has 43
distinct device connections. Most of a transient's time goes into device evaluation, so the extra
instances cost most of the extracted cell's CPU. The cell is therefore signed off on a netlist in
which the parallel fingers are merged (`extracted` in the cell's configuration).

`make layout` draws the GDS, runs `signoff extract` and then tools/merge_fingers.py, which writes
build/extracted/mcml_mux2_merged.spice. Fingers of the same model with the same gate, bulk and
parameters, whose drain and source sit on the same two nets in either orientation, become one
instance with m equal to their count. The instance takes the name and orientation of the first
finger. Its ad, as, pd and ps are the per-finger means in that orientation, so a flipped finger's as
counts towards ad, and the totals on each net stay as extracted because ngspice multiplies them by m.
Resistors, Rfloat ties and every other line are copied as written, and so are the capacitors unless
they are reduced (note "Lane deck: CPU of the transistor run"). The script stops on a line it cannot parse, on an empty or missing input, and when the total w*m of any model, gate,
bulk and drain-source pair, or the junction area or perimeter on any net, differs from the input's.

Note that `signoff extract` refuses a configuration whose `extracted` file does not exist yet, so
the Makefile runs it on a copy of signoff/mcml_mux2.toml without that key. For the same reason, and
because `signoff extract` matches the layout against the schematic, `make layout` fails on a
layout that does not match. The planted clock slip therefore breaks its own build, which signoff
counts as no catch. `make layout-gds` draws the GDS alone, as a fault's build must when its slip
is to reach the lvs check.

## Results

Runs of `signoff sim signoff/mcml_mux2.toml mux2cell` at commit 9ea9fb6 on the extracted layout,
against the same bench on the unmerged extraction (the configuration without `extracted`). CPU is
user plus system time of the whole `signoff sim` command on the shared machine, one ngspice job.

| corner | netlist | MOS instances | circuit equations | errors / bits | CPU s | ngspice s |
|---|---|---|---|---|---|---|
| typ | unmerged | 236 | 2058 | 0 / 139 | 59.3 | 56.3 |
| typ | merged | 43 | 1479 | 0 / 139 | 33.5 | 28.6 |
| slow | unmerged | 236 | 2058 | 0 / 139 | 50.0 | 46.7 |
| slow | merged | 43 | 1479 | 0 / 139 | 27.4 | 23.4 |

Both netlists took 3,058 time points at each corner. The output's zero crossings moved by at most
0.05 ps and the waveform by at most 0.71 mV (slow) between the two netlists.

The crossings below were read by a one-off script from the merged runs' waveforms (mux2cell_out.txt
and mux2cell_nodes.txt in the run folder) after 5 ns, 70 of them a run. The delay runs from the
clock pair's previous differential crossing to the output's, and the spread is the peak-to-peak
spread of the output crossings within the 400 ps UI.

| corner | output swing (Vppd) | clock to output crossing, mean (range) | crossing spread | smallest sample at the eye centre |
|---|---|---|---|---|
| typ | 1.171 | 162.4 ps (155.7 to 169.5 ps) | 13.8 ps | 466.5 mV |
| slow | 1.180 | 216.3 ps (206.8 to 226.4 ps) | 19.6 ps | 390.9 mV |

The pex check took the merged netlist, with 744.7 fF and 114 resistors of wiring, which is all of
Magic's capacitance.
