# Model extraction: single-edge entries of the half-rate front end table

The half-rate pattern of the pulse run (32 PRBS7 bits after four alternating ones) gives only one
edge to some entries of front_delay_ps_half, and those entries move by more than 1 ps when the
pulse run's operating point moves by a tenth of a millivolt. This stopped every attempt to find the
pulse run's operating point more cheaply.

At typ (schematic, the pulse runs of model/extract.py as on commit dac7757 with only the ramp of
`optran` in model/decks/pulse.sp changed, run by hand) the full-rate figures held, but the half-rate table did
not:

| operating point ramp, step | TX pad level at 0 s, mV | far_data_ps_half | last entry of front_delay_ps_half | one edge of the fourth entry | latch_centre_ps_half |
|---|---|---|---|---|---|
| 1 us, 0.5 ns (unchanged) | -135.15 (full rate -265.63) | 887.14 | 871.42 | 865.00 | 0.74 |
| 500 ns, 0.5 ns | -135.13 (full rate -265.57) | 887.19 | 873.53 | 867.82 | 1.17 |
| 200 ns, 0.25 ns | -135.03 (full rate -265.14) | 886.40 | 873.40 | | 1.53 |

The pulse samples moved by 0.10 mV (500 ns) and 0.37 mV (200 ns) at most, far_data_ps and
far_data_ps_half by 0.06 and 0.74 ps at most, and the full-rate table by 0.005 ps. The last entry of the table (falling edges after three or more ones) holds a
single edge, and so does a cell of the fourth entry; they moved by 2.1 and 2.8 ps. The two shorter
ramps agree with each other on that edge within 0.13 ps while the 1 us ramp stands apart, so the
entry does not converge as the ramp grows, and its value from any one operating point carries an
error of about 2 ps.

A table whose entries rest on one edge each is not a good enough reference for a 1 ps comparison.
A longer half-rate pattern would give every entry several edges but would lengthen the pulse run,
and it changes the model's figures, so it was not made here. The operating point of the pulse run
stays as it was (1 us ramp in 0.5 ns steps).
