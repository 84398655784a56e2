# Model parameter extraction

model/extract.py measures the real-number model's parameters at one corner with nine short ngspice
runs (decks in model/decks/) and writes the parameter file that the model reads. Under signoff it takes
the corner and the cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR/extract.
By hand, `build/venv/bin/python model/extract.py --corner typ --out FILE` builds the header from the
locked corners and the netlist from cells/. Any failed run, missing figure or unreadable table stops it
with a message and a non-zero exit, and no value is ever filled in.

## Runs

| deck | what it holds | parameters |
|---|---|---|
| pulse.sp | four lines, each a mux2-like source, cml_predrv and cml_driver with their pads, the channel, far pads, the victim's data path (rx_amp, rx_replica where the netlist has one, a demux12); after the pulses the victim sends a pattern | pulse_victim, pulse_agg1, pulse_agg2, pulse_clock, the three half-rate pulses, far_data_ps and far_data_ps_half; with latch_sens_mv and rx_gain, front_delay_ps, latch_centre_ps and their half-rate values |
| rxdac.sp | bias, rx_amp with offset_dac behind the pads, its outputs unloaded, in both modes | dac_mv, dac_mv_half |
| rxamp.sp | the same with its next stage as load, code 0 | rx_gain, noise_rms_mv |
| mismatch.sp | 32 rx_amp instances on the kit's mismatch models of the corner | offset_sigma_mv |
| latch.sp | the data path after rx_amp (rx_replica where the netlist has one, then the first demux12) on a tree-like clock, an mcml_div2 on the same clock | latch_sens_mv, div_start_ns |
| ramp.sp | the same data path and clock without the divider | latch_hyst_mv |
| farpath.sp | channel, fclk_amp, deskew, rx_ck1250tree with its other loads and the first demux12 | deskew_ps, far_clock_ps, and the half-rate values; with the front end's figures and tx_clock_offset_ps, centre_rise_ps, centre_fall_ps and their half-rate values |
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
bit low gives more ones. The table is swept with rx_amp's outputs unloaded, because rx_replica's
trip made the sweep fall back to gmin stepping at about a third of the codes. The load moves the
table by up to 0.12 mV (code 31). rx_gain is the small-signal gain at the code-0 null, and
noise_rms_mv is the output noise of rx_amp into its demux12 load up to 20 GHz, divided by that
gain. The sampler's own noise is not included.

offset_sigma_mv is the standard deviation of the code-0 null over the 32 instances of one mismatch
draw (the header's seed). It covers rx_amp and offset_dac only, not the demux12 latch behind them.

The sampler sensitivity is read at rx_amp's output, the input of whatever decides after it (the first
demux12 latch, or rx_replica's limiting front end where the netlist has one). Every decision is taken
against an opposite previous decision, the amplitude steps from 0.5 mV to 256 mV, and the sensitivity
is the amplitude above which every latched output reaches half its full value, interpolated on a log
scale between the last wrong decision and the next amplitude, so that a latch with memory, which
decides either way near its threshold, is given its whole band.
The clock is delayed by the data path's own delay after rx_amp, taken from the pulse run, so that the
bits reach the latch centred on its clock.

A second run (ramp.sp) drives a slow triangle at rx_amp's output at a slope of 128 mV in 48 ns
(about 2 mV between decisions), from -44.8 mV to +44.8 mV and back: the ends of the old -64 to +64 mV
triangle are clipped by nine clock periods a leg, and the clipped ends still lie 16 mV (slow_cold) to
26 mV (fast_hot) past the trip points. Its clock is a behavioural source, which sets no breakpoints. The trip
point of each leg lies halfway between the last decision of the old sign and the first of the new,
and latch_hyst_mv is half the distance between the two trip points, so an offset of the path drops
out. Each leg must start on the old sign and change exactly once. latch_sens_mv is a dynamic figure
(a bit against an opposite one at data rate), and latch_hyst_mv the static band that a held input
must pass (rx_replica's cross-coupled inverters).

The ramp run has no divider and takes steps of up to 100 ps, which moves latch_hyst_mv by about
0.1 % against a triangle that follows the amplitude steps in one run. The sensitivity run takes its
data and clock from behavioural sources and stops one clock period after its last decision, and is
otherwise kept as it was, because latch_sens_mv jumps by
a step of the amplitude table when one decision near the threshold flips (18 % at slow_cold without
the divider, and at fast_hot with 100 ps steps).

The far clock delay runs from the crossing at the far pad to the crossing at the first demux12's
internal clock (after its local clock buffer), on a toggling clock. Edges are matched by count from a
quiet start, and a dropped or added edge stops the run. The far data delay is the mean delay of the
victim pulse's two edges from the far pad to the demux12 input, so it is that of an isolated bit
(at typ about 17 ps longer than on a 1010 pattern through rx_replica). The deskew code changes every 1.5 clock
periods (one period at half rate), 200 ps before a source edge, and each code is the mean of the
rising and falling edge of its first period.

The front end's table comes from the victim's pattern after its pulses: four alternating bits, then
the lane's PRBS7 from all ones, 64 bits at full rate and 32 at half rate, enough for every entry. A
comparator with the sampler's dynamic band referred to the pad (latch_sens_mv / rx_gain) runs on the
far pad, and each of its changes is matched with the demux12 input's zero crossing of the same sense
nearest far_data_ps after it. front_delay_ps is the mean delay from the comparator's change to that
crossing, for rising edges after one, two and three or more zeros, then for falling edges after as
many ones. The file's comment gives the rms of the delays about the table. latch_centre_ps is the
circular mean of the demux12 input's crossings less far_data_ps against the pad's bit boundaries,
so the eye at the latch input is centred latch_centre_ps after the pad's, in the model's frame.

centre_rise_ps and centre_fall_ps give, for each deskew code, the first demux12's rising and falling
clock crossing against the eye centre at its latch input, in ps (+ = clock late). The clock leaves the
near die tx_clock_offset_ps after a data bit's centre and takes the far-path run's delay to that
edge, and the data's edges reach the latch input far_data_ps plus latch_centre_ps after the pad's
bit boundaries. Both lines see the same channel, so the figure is taken from the pad on. Each edge
samples alternate bits on its own master, so a duty-cycle error of the clock path shows as a
difference between the two. The model does not read these tables. The model bench prints the
half-rate pair at the half-rate code that training chose (model.centre_half_rise_ps and
model.centre_half_fall_ps).

The bias settling time is the time from EN until VBN and the first lane's branch (behind its
lane_gate) stay within 1 % of their final value. The load of each die is counted from the netlist of
the die's blocks (eight lanes and the clock path). The bias line runs from each block's VBN port
through rsil gate filters, gate switches and subcircuit ports, and also takes in the gate of every
unit device (sg13_lv_nmos, w = 4 um, l = 0.5 um). Every sg13_lv_nmos with its gate on the line counts
as units by its gate area, and every cap_cmim on the line counts in full. Both are lumped per lane
branch and on the die's line.

## Deck lines

The decks name blocks whose ports are still changing with a line of the form `$INSTANCE NAME BLOCK
PORT=net ...`, which extract.py writes out in the block's own port order from the netlist. `PORT?=net`
is left out when the block has no such port, so a deck holds across a dropped EN. A line that starts
with `$WITH BLOCK` or `$WITHOUT BLOCK` is kept only when the netlist has, or has not, that block; the
data path's rx_replica is placed that way.

The pulse run finds its operating point by the transient op alone (model-pulse-operating-point.md),
because the stepped solves go to NaN at slow.

jitter_rms_ps is stated (3 ps), not simulated, because ngspice's devices are silent in transient.

## Cost

| corner | CPU s |
|---|---|
| typ | 114 to 130 before the sampler's ramp, 171 to 222 with it, 117 with the ramp in its own run |
| slow_cold | 154, before the ramp |
| slow | 126 with the ramp in its own run |

The front end's pattern after the pulses doubles the two pulse runs: 112 CPU s against 57 s without
it, both at typ at the same time on the same loaded machine (commit 7b7556e and commit f7e0926).
The whole extraction took 269 CPU s at typ and 244 s at slow under the model bench of commit 7b7556e,
on a machine that other runs kept busy.

The far-path runs take about a third of it, because the deskew chains and the tree need about 3,000
time points for the 16 codes, and the pulse runs' transient operating point about a fifth. CPU time
moves by up to 20 % with the load of the machine (signoff-cpu.md).
