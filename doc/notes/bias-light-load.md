# bias: unstable with few tails on the line

The amplifier is compensated by the capacitance on VBN. With 1000 tail units the loop had 62 to 71
degrees of phase margin, but with 200 units it fell to 7 to 11 degrees and with 50 units the margin
was negative (development loop run with the amplifier input opened, typ, fast and slow_cold). A
7.8 pF cmim capacitor now sits on VBN inside the block, and the amplifier's PMOS mirrors were
shortened to move their pole up. With no tail on the line the margin is now 44 degrees at fast and
51 to 63 degrees at the other corners, and 74 to 80 degrees with 1000 units.
