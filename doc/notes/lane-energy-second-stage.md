# Lane energy: second-stage demux12 at half size

The sign-off run of commit 7dedb57 gave 27.13 pJ/bit at typ. That meets the 30 pJ/bit limit but
leaves less than the 10 % that was asked for, so the lane had to come down to 27 pJ/bit or less.
The two second-stage demux12 cells were the largest current that bought nothing. Each ran at the
first stage's size (four 8-unit latches and a 16-unit clock buffer, 2.47 mA at typ in
benches/demux.sp) although it takes 1.25 Gb/s on a 625 MHz clock.

mcml_latch now takes a units parameter (8 by default, 4 allowed). Every width, the tail and the
filter cap scale with units and every resistor with 8/units, so a 4-unit latch has the swing and
the current densities of the 8-unit one and half its bandwidth, as the first stage has at HALF = 1.
demux12 passes units to its latches, and the second-stage cells are placed with units=4 and an
8-unit clock buffer (ckunits=8). The buffer drives half the clock gate area, so its edges stay close
to those of the 16-unit buffer in a full cell. The default cell is unchanged, so every mcml_mux2
and the first demux12 are exactly as before.

| figure | before | after | run |
|---|---|---|---|
| energy, pJ/bit | 27.13 | 25.95 | lane bench at typ, schematic: the sign-off run of commit 7dedb57, then `make lane` on commit 203e687 |
| far data lane supply, mean over 14.0 to 20.4 ns, mA | 10.61 | 8.17 | benches/lane.sp cut to 20.4 ns at typ with deskew code 8, schematic |
| demux12 current, mean of the three cells, mA | 1.70 | 1.13 | benches/demux.sp, slow, schematic |

The lane bench (`make lane` on commit 203e687, schematic) kept 0 errors in 256 PRBS7 bits at all
five corners.

| corner | energy, pJ/bit | eye at the RX pad, mV / UI | model against transistors, height / width, % |
|---|---|---|---|
| typ | 25.95 | 536 / 0.970 | 2.5 / 1.8 |
| slow | 17.39 | 543 / 0.875 | 1.5 / 7.1 |
| slow_cold | 25.64 | 523 / 0.975 | 2.8 / 2.1 |
| fast | 38.18 | 516 / 0.973 | 1.6 / 1.3 |
| fast_hot | 26.81 | 570 / 0.948 | 1.9 / 0.0 |

The smaller buffer also lets the latch tail sag further at the clock crossing. In a copy of
benches/latch_tail.sp at 625 MHz with four 4-unit latches on an 8-unit buffer, the latch kept 87.9 %
of its tail at the crossing at slow_cold, with 0.14 V at the tail top. The 2:1 cell's latch on its
16-unit buffer keeps 91.7 % and 0.18 V at 1.25 GHz in the bench itself, and a full latch on an 8-unit
buffer at 625 MHz kept 85.0 % (mcml_ckbuf-sizing.md).

The half-size cells cost margin in two places. Their 8-unit clock buffer reaches the latches about
23 ps later at slow, which took the QO cell's hold from 97.6 to 74.3 ps (demux12-second-stage-hold.md
has the fix). Their outputs, on twice the load resistance, reach cml2cmos later, and the setup at
des4to8 at slow fell from 247 ps (sign-off run of commit 7dedb57) to 189 ps (benches/des4to8.sp,
schematic).

benches/bias.sp, model/extract.py (FAR_LANE) and the other lanes' clock loads on the CK625r trees
(ckload2 units=8 in the lane, demux and des4to8 benches) follow the new unit counts: the far data
lane carries 96 tail units in its demux12 cells, against 144 before.
