# mcml_mux2: CPU of the extracted cell

The extracted netlist holds one device for every finger (Magic extracts each gate stripe apart, so
multi-finger PCells did not reduce the count) and about 1,500 coupling capacitors. With 236 devices
against the schematic's 42 instances, benches/mux2.sp on the extracted cell cost 291 CPU s at slow,
against 36 s on the schematic. The same run with `.options klu` cost 104 s with the same figures
(output swing 1.17594 against 1.17601 V, selector tail top 0.26515 against 0.26510 V).

signoff/mcml_mux2.toml therefore sets KLU for every simulation of the cell, which suits a transient
bench with no HBT and no .noise. At about 100 s a corner, the cell_prbs row costs about 8 CPU minutes
over its five corners. A first layout with every finger and every tail unit a separate device (and
59 dummy tail fingers) had 246 devices and cost 249 s at typ without KLU.
