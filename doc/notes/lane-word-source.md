# Lane deck: word source and time step

The first lane deck launched its words from an XSPICE state machine (d_state) clocked by the near
word clock. Any XSPICE device makes ngspice reduce trtol to 1 for the whole run, which multiplied
the number of time points. The words now come from PWL sources that change midway between the
expected word clock edges, and the lane bench checks that the near word clock rises within 0.8 ns
of where the sources expect it, so a shifted clock fails the run instead of corrupting the words.

A maximum time step of 5 ps also held most points at 5 ps in a 2:1 cell bench. At 20 ps the same
bench took 2.7 times fewer iterations and its swing moved by 0.2 %, so the lane uses 20 ps.
