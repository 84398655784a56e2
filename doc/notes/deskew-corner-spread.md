# deskew: step spread over corners

An early version gave a range of 109 ps at fast and steps up to 18.5 ps at slow_cold, a spread of
2.0 between the two where cmim, IB and supply alone give about 1.35. Two faults were found. The
converter had 4 um PMOS diodes at 240 uA, whose drains fell to 0.3 V at slow_cold, so the input pair
left saturation and the first starved node never finished its swing at high codes. And a unit on one
chain skewed the two outputs, so the first unit of each pair weighed up to 20 % more than the
second. The converter diodes are now 12 um with 16 tail fingers (320 uA), the reference and every
tail or starve finger are 0.25 um long, each unit is split into two half units, one on each chain,
and weak cross-coupled inverters tie the chains. The spread is now 1.75 (slow_cold to fast_hot). The
rest of it is not explained yet, and the margins are thin (range 121.3 ps at fast_hot, largest step
15.94 ps at slow_cold).

With the cml output level (doc/notes/deskew-cml-output.md) the deskew bench gave a range of
120.7 ps at fast_hot and a largest step of 15.76 ps at slow_cold, both within 0.8 ps of their
limits. The steps fell steadily with the code (15.8 ps at the first step and 11.7 ps at the last
at slow_cold), because each added unit moves the edge a little less than the one before. The units
now grow with the code, by about 2 % of their area a code on the first chain node and 1.4 % on
the second, and are 6 % larger overall. The bench (schematic) then gives the figures below.

| corner | range, ps | largest step, ps | smallest step, ps |
|---|---|---|---|
| typ | 168.4 | 13.79 | 8.80 |
| slow | 200.4 | 14.48 | 11.81 |
| slow_cold | 221.6 | 15.28 | 14.17 |
| fast | 137.2 | 9.79 | 8.23 |
| fast_hot | 128.1 | 9.06 | 7.79 |
