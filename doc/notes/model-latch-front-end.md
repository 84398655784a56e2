# Model: the sampler on the latch input, and training on that eye

The model's sampler used to decide on the pad eye. The first demux12 decides on rx_replica's output,
which limits, has hysteresis and delays each edge by an amount that depends on the bits before it, so
the eye that the latch sees is narrower than the pad's and its centre lies elsewhere (design review
R34, R43). The model now holds that front end, and its figures at the latch input follow from it.

## The front end

Each lane has a comparator on its pad voltage plus offset, trim and noise. It goes high when the input
at rx_amp's output (rx_gain times the pad-referred input) rises past a band and low when it falls
past minus that band. The band is latch_sens_mv in a UI across which the victim's bit changes, the
input that rx_replica needs to turn within a bit, and latch_hyst_mv, its static hysteresis, in every
other UI, so a balanced line settles as before (model-sampler-hysteresis.md). Every change reaches
the latch input after front_delay_ps less far_data_ps, taken from a table by the edge's sense and the
run of equal bits before it (one, two, three or more). The sampler returns the latch input's state at
the far clock's instant, which the deskew code and jitter move as before.

The comparator reads the pad every fourth step of the pulse (spu / 4 a UI) and reads every step only
across a coarse step whose end lies past its threshold. A window that no pulse can carry past the
threshold (a steady bit that the comparator already holds, a quiet line) is not read at all. A
pulse shorter than a quarter UI that returns before the coarse step's end is therefore not seen.

The table comes from a pattern that the pulse run's victim sends after its pulses (model-extraction.md).
At typ (schematic, 127 PRBS7 bits, an earlier build of the run) it read 664, 675 and 676 ps for rising
edges after one, two and three or more zeros and 665, 674 and 675 ps for falling edges, with 2.4 ps
rms about the table. The pad's crossings in that run spread by 0.1 ps and rx_amp's output's by 0.3 ps,
against 20 ps at the demux12 input, so the spread comes from rx_replica. A table over the run length
alone leaves 2.4 ps rms, two runs (the last and the one before it) 1.5 ps and the next run as well
0.4 ps, but with 43 entries for 63 edges. The run length alone was kept.

## Attempts

| attempt | what was tried | what the run showed | kept |
|---|---|---|---|
| 1 | table from 8 lead bits and 127 PRBS7 bits at full rate and 40 at half rate after the pulses | 2.4 ps rms (typ); the two pulse runs took 137 CPU s against 64 without the pattern (typ, loaded machine) | no, cost |
| 2 | data through rx_amp and rx_replica into the far-path run's demux12, both modes, for the table and the centring in one run | the half-rate deskew table moved by up to 13.5 ps against the run without data and fell between codes 8 and 9 (typ), which the parameter file's check refuses; on a bias block of its own, or on a second demux12 on its own leaf, it still moved by up to 13.3 and 13.6 ps | no |
| 3 | 4 lead bits and 64 PRBS7 bits (32 at half rate) after the pulses; centring composed from the far-path run's delays to each clock edge and the pattern's latch-input phase | see the results | yes |

In attempt 2 the data moved the clock through the shared tree and the channel, which the lane does as
well, but the deskew table takes one rising and one falling edge a code, so it cannot average that
out. The centring tables of attempt 3 use the same edges as the deskew table and the latch input's
edges of the pulse run's pattern, both referred to the pad (model-extraction.md).

## Run time of the model

A window read at every step made training on the model take 101 CPU s in Verilator at typ, against
4.6 s before. Coarse steps brought it to 21 s and the quiet windows to the figure in the results.

In Verilator an assignment pattern of function results to a module's int array inside an automatic
function (`window_kind = '{VICTIM, left_kind(lane), right_kind(lane)}`) gave wrong pulse kinds, and
the self-test's lanes carried errors on about a third of their bits, while Icarus was right. Three
separate assignments fixed it.
