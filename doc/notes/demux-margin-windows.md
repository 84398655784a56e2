# demux bench: a stale crossing in the margin search

With the cells of change C1, benches/demux.sp printed a setup of -48545 ps for the QO cell at slow,
although its waveform gives about 645 ps of setup and 129 ps of hold. A QO crossing sits 19 ps after
12 ns, the start of the measurement window. A meas only finds a crossing between two time points that
both lie inside its window, so a crossing within one time step of `from` or `to` is lost. The search
for the last data crossing before the first clock edge then found nothing, and the failed meas kept
the value of the cell measured before, near 60 ns.

The measurement now runs as follows. The first and the last data crossing of 12 to 64 ns (dfirst,
dlast) bound the clock edges that count, less a 50 ps guard at both ends. The search for the crossing
before an edge runs from 50 ps before dfirst to 50 ps past the edge, and the search for the crossing
after it from 50 ps before the edge to 50 ps past dlast. Each window then holds at least one crossing
well inside it, and a crossing close to an edge can no longer be lost. Such a crossing shows as a
margin under 50 ps or as a negative one, below the 100 ps bar either way. Edges lost at the window ends
cost nothing, because 52 ns covers the whole PRBS7 period of 50.8 ns. Every meas starts from -1, and a
miss stops the run with an error line and no figures.

The replica delays the data at the first demux12, so a fixed CK1250r phase left the first stage's
edges on its data crossings at slow (-28 and -18 ps). A first, 30 ns run now takes the phase of twelve
data crossings against the first stage's clock and moves the clock to the middle between them, as the
deskew search does in the lane. The second run measures. The divider's reset is released at a fixed
time after the clock phase, in the clock's low half, so the divider keeps its phase when the clock
moves.

The bench also failed its operating point once the replica and the bias block with HALF were in
(gmin and source stepping both failed, first at a pad diode). It sets rshunt to 1 Gohm, as the far
clock bench does. At slow_cold the transient's operating point still failed (the plain op converged
through source stepping), so the deskew's reference line IB gets a nodeset of 0.6 V.
