# mcml_mux2 layout: slips met while drawing

Each of these was found by `signoff run signoff/mcml_mux2.toml --only drc,lvs` on a version of
layout/mux2.py and mended in the script.

| check | cause | fix |
|---|---|---|
| M2.d, M4.d (minimum area 0.144 um2) | a stacked via that only passes through a metal leaves a 0.29 um square of it | the pass-through metal gets a 0.54 um by 0.29 um pad |
| Via4 off the 5 nm grid | the Via4 row into the cap's bottom plate was spaced by a sixth of the cap's side | the via centres are snapped to 5 nm |
| M1.b (notch) | a Metal1 stub narrower than the via pad on it left a 0.12 um notch between the rsil head and the pad, where a lane lay close to the head | stubs are as wide as the via pads (0.29 um) |
| LVS, Y_N shorted to VBN | the selector's Metal3 risers ran past the block's right edge, and the Metal2 tracks that reach them crossed into the buffer block's tracks | a block's width includes its riser columns |
| LVS, the buffer's filter cap open | its gate riser stopped below the Metal5 island once the buffer's lanes moved down | the island's height counts in the riser's extent |
| M3.b | a 1.2 um supply riser stood 1 um from a 0.7 um riser | a free column on each side of the buffer's VDD riser |
