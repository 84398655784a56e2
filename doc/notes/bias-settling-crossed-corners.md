# bias: settling at the crossed corners

On the present bias block, benches/bias.sp misses its settling rows (30 ns to 1 % after EN) at three
crossed corners. These are schematic runs made by tools/crossed.py on the cells of main at ec8ed68.
The block is unchanged here. On main's bench at 1af0c97, with its longer time step, every figure
below moved by less than 0.2 ns and the same rows failed.

| corner | vbn_v | settle_ns | settle_half_ns | settle_lane_ns | settle_lane_half_ns | settle_far_ns | settle_far_half_ns | settle_far_lane_ns | settle_far_lane_half_ns |
|---|---|---|---|---|---|---|---|---|---|
| fs | 0.401 | **32.0** | **35.4** | **32.2** | **35.6** | **33.1** | **31.3** | **33.2** | **31.5** |
| ff_low_hot | 0.398 | **33.1** | 28.7 | **33.3** | 28.9 | **32.3** | 25.4 | **32.5** | 25.5 |
| ss_bcs | 0.505 | 23.3 | **30.01** | 23.7 | **30.3** | 29.4 | 27.1 | 29.9 | 27.3 |
| sf | 0.456 | 21.5 | 25.7 | 21.9 | 25.9 | 23.5 | 22.9 | 23.8 | 23.2 |
| ff_wcs | 0.443 | 9.7 | 12.1 | 9.8 | 12.3 | 9.7 | 11.6 | 9.8 | 11.7 |

The worst locked corner, fast_hot, settles in 28.3 ns. The two worst crossed corners share the hot
end, the low supply and fast NMOS, which give the lowest VBN of any run.

## Cause at ff_low_hot

A copy of the bench that writes the waveforms (schematic, ff_low_hot, full rate from EN at 480.1 ns)
shows that VBN does not approach from below. It overshoots by 9.9 % on the near die and 14.5 % on
the far die about 7.5 ns after EN. The excess then decays with a time constant of 9 to 11 ns, so
1 % is reached after 33 ns.

The overshoot follows the reference string. ref75, the amplifier's reference input, falls to
0.586 V 3 ns after EN against 0.723 V settled, so for the first few nanoseconds the loop aims at
about a third more current than IREF asks for. Both boosts act on that target. The trim boost's
threshold (copy995) is taken from the same pgate, so it also reads low and keeps the PMOS on until
the replica has passed the final current. ref75 is within 9 mV of its end value 15 ns after EN, but
by then VBN is 5 % high. No boost pulls the line down, so only the amplifier removes the excess,
at the slow rate that the whole die's load gives it.

Likely the pgate node, held at VDD by xpoff while the block is disabled, is pulled below its
operating point when EN rises, and the string's current overshoots until it recovers. This was not
traced further.

## fs

The same copy of the bench at fs shows the same pattern. ref75 is 103 mV low 2.7 ns after EN and
within 8 mV after 20 ns. At full rate VBN peaks 4.6 % high on the near die and 8.2 % on the far die,
at half rate 20.5 % and 24.8 %. The excess then decays more slowly than at ff_low_hot, from 1.9 %
20 ns after EN to 1.1 % at 30 ns (a time constant of about 18 ns), which fits the slow PMOS of the
amplifier's output mirrors. ss_bcs was not run with waveforms.

## Remedy

No cell was changed. The cure belongs to the reference branch (a start for pgate near its
operating point, or a trim threshold that does not follow pgate's first swing), and it would have to
be checked again on the lane, idle and bias benches at the five locked corners. The cases are listed
for the lead.
