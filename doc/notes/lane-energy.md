# Lane energy over the limit at typ

The first lane run that met PRBS7 at typ with the final deskew (deskew code 15) drew 75.9 mW, which
is 30.34 pJ/bit against the 30 pJ/bit limit (lane bench, typ, schematic). Most blocks run above the
plan's budget: each mcml_mux2 takes 3.3 mA against 2 mA, each demux12 2.8 mA, and the deskew 1.2 mA.
The driver was trimmed from 120 to 108 tail units (about 5.7 mA at typ, both the data and the clock
lane), which keeps its swing above 500 mVppd at slow with about 15 % to spare and saves about 1.5 mW.
