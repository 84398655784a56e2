# mcml_mux2: CPU of the extracted cell

The extracted netlist holds one device for every finger (Magic extracts each gate stripe apart, so
multi-finger PCells did not reduce the count) and about 1,500 coupling capacitors. With 236 devices
against the schematic's 42 instances, benches/mux2.sp on the extracted cell cost 291 CPU s at slow,
against 36 s on the schematic. The same run with `.options klu` cost 104 s with the same figures
(output swing 1.17594 against 1.17601 V, selector tail top 0.26515 against 0.26510 V).

signoff/mcml_mux2.toml therefore sets KLU for every simulation of the cell, which suits a transient
bench with no HBT and no .noise. `signoff sim` of a copy of the configuration with benches/mux2.sp
as its bench took 114 CPU s at typ with `.option seed=1 klu` in the deck and 0 errors in 149 bits.
On the final layout the KLU runs took 96 to 162 CPU s a corner on the shared machine, so a
mux2cell bench of the same length costs about 10 CPU minutes over its five corners. The lane deck
instantiates the 2:1 cell four times (rank 1, rank 2 and the clock's replica), so the extracted
cell there would cost far more than the schematic does now.

A first layout with every finger and every tail unit a separate device (and 59 dummy tail fingers)
had 246 devices and cost 249 s at typ without KLU.

The merged netlist of the note "mcml_mux2: merged fingers in the extracted netlist" holds 43 MOS a cell, with every capacitor of
Magic's extraction, and took 33.5 CPU s at typ on the mux2cell bench against 59.3 s unmerged.
