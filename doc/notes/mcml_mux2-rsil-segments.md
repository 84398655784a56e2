# mcml_mux2: resistors as straight rsil segments

The kit's rsil PCell draws one straight segment with a contact head at each end, and the kit's LVS
merges series rsil by summing l. The load, common-mode and gate-filter resistors of mcml_latch,
mcml_ckbuf and mcml_mux2 were written as single devices 60 to 218 um long, which no drawing
matches. Each is now a fixed number of series segments, each with its own heads, written in the
netlist exactly as drawn. The segment length is a function of units, so demux12 (latch units 4 or
8), mcml_div2 (buffer units 12) and rx_replica keep their resistances.

A 0.5 um segment of length l is worth l + 1.337 um of body, the cells' count for a pair of heads. A
resistor written as one device of length L is therefore N segments of (L + 1.337 um) / N - 1.337 um,
which the model puts within 0.35 ohm per extra segment of the single device. The 1 um segments of
mcml_ckbuf are given in mcml_ckbuf-rsil-current.md.

| cell | resistor | segments | segment length at the 2:1 cell's units (um) |
|---|---|---|---|
| mcml_latch | xrs (load) | 6 | 16.953 |
| mcml_latch | xrm (load) | 5 | 17.170 |
| mcml_latch, mcml_ckbuf, mcml_mux2 | xrg (gate filter) | 4 | 17.247 |
| mcml_mux2 | xrs (selector load) | 4 | 17.297 |
| mcml_mux2 | xrm (selector load) | 3 | 19.209 |
| mcml_ckbuf | xrcs (common mode) | 2 | 12.116 |
| mcml_ckbuf | xrcm (common mode, 1 um) | 2 | 8.534 |
| mcml_ckbuf | xrs (load) | 2 | 17.666 |
| mcml_ckbuf | xrm (load, 1 um) | 3 | 13.389 |

The block benches at typ before and after the change, on the schematic with the wire estimates still
in (`make bench NGSPICE_DECK=benches/X.sp CORNER=typ`, the commit before this change and this change):

| bench | figure | before | after |
|---|---|---|---|
| mux2 | output_swing_vppd | 1.16471 | 1.16506 |
| mux2 | sel_tail_top_v | 0.306929 | 0.304951 |
| mux2 | mux2_ma | 2.69921 | 2.69787 |
| demux | setup_ps | 447.56 | 450.24 |
| demux | hold_ps | 322.85 | 320.54 |
| demux | first_setup_ps, first_hold_ps | 190, 190 | 189.72, 190.04 |
| demux | demux12_ma | 1.6461 | 1.64557 |
| div2 | qa_delay_ps | 149.615 | 150.496 |
| div2 | selfosc_mhz | 1515.13 | 1513.49 |
| div2 | idd_ma | 1.45225 | 1.45163 |

The wider buffer legs add about 1 ps to the divider's delay, and every other figure moved by less
than 3 ps or 0.2 %.
