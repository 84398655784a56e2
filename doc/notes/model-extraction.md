# Model parameter extraction

model/extract.py measures the real-number model's parameters at one corner with seven short ngspice
runs (decks in model/decks/) and writes the parameter file that the model reads. Under signoff it takes
the corner and the cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR/extract.
By hand, `build/venv/bin/python model/extract.py --corner typ --out FILE` builds the header from the
locked corners and the netlist from cells/. Any failed run, missing figure or unreadable table stops it
with a message and a non-zero exit, and no value is ever filled in.

## Runs

| deck | what it holds | parameters |
|---|---|---|
| pulse.sp | four lines, each a mux2-like source, cml_predrv and cml_driver with their pads, the channel, far pads, rx_amp and a demux12 on the victim | pulse_victim, pulse_agg1, pulse_agg2, pulse_clock, and the three half-rate pulses |
| rxamp.sp | bias, rx_amp with offset_dac behind the pads, a demux12 as load | dac_mv, rx_gain, noise_rms_mv |
| mismatch.sp | 32 rx_amp instances on the kit's mismatch models of the corner | offset_sigma_mv |
| latch.sp | first-stage demux12 on a tree-like clock, an mcml_div2 on the same clock | latch_sens_mv, div_start_ns |
| farpath.sp | channel, fclk_amp, deskew, rx_ck1250tree with its other loads, rx_amp into the first demux12 | deskew_ps, far_clock_ps, far_data_ps, and the half-rate values |
| txclock.sp | clock inputs, tx_itree, tx_qbranch, the rank-2 and replica mux2 cells, both drivers, channel | tx_clock_offset_ps |
| bias.sp | both dies' bias blocks, each loaded by its die's tail units (counted from the netlist) | bias_settle_ns_near, bias_settle_ns_far |

## Definitions

A pulse is the response at the far pad to one bit of +1 between runs of -1, taken as half the change
from the level before it, so that a bit stream of symbols +1 and -1 is the sum of shifted pulses. The
pulse is sampled 16 times a UI for 8 UI, from one UI before the centre of the victim's bit at the far
pad (midway between the pulse's two zero crossings there). Every pulse of a run uses the same window
against its own launch, so crosstalk keeps its timing against the victim. The clock pair's bits start
at the data bits' centres, so pulse_clock is given in the data lanes' frame: its one-UI bit starts at
sample 16 and ends at sample 32.

The trim table is the input null of rx_amp at codes 0 to 31 with the sign bit low, referred to the
pad, taken as the null at code 0 less the null at the code. A positive entry lowers the input's
decision level, which is the same as adding the entry to the input, so a higher code with the sign
bit low gives more ones. rx_gain is the small-signal gain at the code-0 null, and noise_rms_mv
is the output noise of rx_amp into its demux12 load up to 20 GHz, divided by that gain. The sampler's
own noise is not included.

offset_sigma_mv is the standard deviation of the code-0 null over the 32 instances of one mismatch
draw (the header's seed). It covers rx_amp and offset_dac only, not the demux12 latch behind them.

The sampler sensitivity is read at the demux12 input. Every decision is taken against an opposite
previous decision, the amplitude steps from 0.25 mV to 128 mV, and the sensitivity is the amplitude at
which the latched output reaches half its full value, interpolated on a log scale.

The far-die delays run from the crossing at the far pad to the crossing at the first demux12's
internal clock (after its local clock buffer) and at rx_amp's output. Edges are matched by count from
a quiet start, and a dropped or added edge stops the run. The deskew code changes every 1.5 clock
periods (one period at half rate), 200 ps before a source edge, and each code is the mean of the
rising and falling edge of its first period.

The bias settling time is the time from EN until VBN and the first lane's branch (behind its
lane_gate) stay within 1 % of their final value. The load of each die is counted from the netlist:
every sg13_lv_nmos of w = 4 um and l = 0.5 um in the die's blocks (eight lanes and the clock path), and
every cap_cmim on the gate net of such a device, lumped per lane branch and on the die's line.

jitter_rms_ps is stated (3 ps), not simulated, because ngspice's devices are silent in transient.

## Cost

| corner | CPU s |
|---|---|
| typ | 117 |
| slow_cold | 146 |

The far-path runs take about half of it, because the deskew chains and the tree need about 3,000
time points for the 16 codes.
