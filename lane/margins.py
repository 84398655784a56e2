"""Setup and hold at the lane's retiming boundaries, as the block benches measure them.

Each boundary keeps the nodes, edges and guards of its block bench (benches/muxtree.sp, ser8to4.sp,
demux.sp and des4to8.sp), applied to the lane's own waveforms over the lane's compare window. Every
edge that a bench would look up must be found here, or the measurement raises MarginError.
"""
import numpy as np

from lane import waves

# the vectors that benches/lane.sp writes to lane_margins.txt
RANK2 = ("r1a", "r1b", "ck_rank2")
RANK1 = ("o0", "o1", "o2", "o3", "ck_rank1", "ck_near")
DEMUX2 = ("qe", "qo", "ck_demux2a", "ck_demux2b")
DES4TO8 = ("ck_retime", "ck_des", "ck_des_low", "ck_far", *(f"pin_s{k}" for k in range(4)), *(f"pin_a{k}" for k in range(4)),
           *(f"pin_q{k}" for k in range(8)))
COLUMNS = RANK2 + RANK1 + DEMUX2 + DES4TO8

RANK2_SPAN = 800e-12
DEMUX_GUARD = 50e-12
DEMUX_LEAST_EDGES = 10
DEMUX_MOST_EDGES = 400
WORD_READ_LEAD = 100e-12
PHASE_SPAN = 400e-12


class MarginError(ValueError):
    pass


def crossings(time, values, level=0.0, edge="cross"):
    """Times where values pass level, linearly interpolated between time points as ngspice's meas does."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise MarginError("a waveform and its time scale differ in length or hold fewer than two points")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MarginError("a waveform holds a value that is not a finite number")
    above = values >= level
    change = np.flatnonzero(above[:-1] != above[1:])
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "cross":
        raise ValueError(f"edge must be rise, fall or cross, not {edge!r}")
    t0, t1, v0, v1 = time[change], time[change + 1], values[change], values[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_before(edges, at, earliest=-np.inf, what="edge"):
    found = edges[(edges >= earliest) & (edges <= at)]
    if found.size == 0:
        raise MarginError(f"no {what} before {at * 1e9:.3f} ns")
    return found[-1]


def first_after(edges, at, latest=np.inf, what="edge"):
    found = edges[(edges >= at) & (edges <= latest)]
    if found.size == 0:
        raise MarginError(f"no {what} after {at * 1e9:.3f} ns")
    return found[0]


def window(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def rank2(time, data, clock, start, stop, span=RANK2_SPAN):
    """Rank-1 output crossings against the rising edges of rank 2's internal clock, within span (one I
    period) each side.

    data holds the differential rank-1 outputs (r1a and r1b), clock is rank 2's clock behind its ckbuf.
    """
    rises = crossings(time, clock, 0.0, "rise")
    setup = hold = np.inf
    for name, values in data.items():
        changes = window(crossings(time, values, 0.0), start, stop)
        changes = changes[changes > start]
        if changes.size == 0:
            raise MarginError(f"{name} does not change in the compare window")
        for at in changes:
            within = f"rank-2 clock rise within {span * 1e12:.0f} ps of the {name} change at"
            before = last_before(rises, at, at - span, within)
            after = first_after(rises, at, at + span, within)
            hold = min(hold, at - before)
            setup = min(setup, after - at)
    return setup, hold


def rank1(time, outputs, word_clock, clock, half, words, first_edge, word, start, stop):
    """ser8to4 output changes against the rise of rank 1's internal clock that samples them.

    After every word-clock edge the outputs show a new half word: after a fall, D0 to D3 of the word
    launched at the rise before it, after the next rise, D4 to D7 of the same word. Word n is launched
    at the word-clock rise nearest first_edge + n word. Where a bit differs from the one shown before,
    its output must cross between the word-clock edge and the next rank-1 clock rise.
    """
    rises = crossings(time, word_clock, half, "rise")
    falls = crossings(time, word_clock, half, "fall")
    samples = crossings(time, clock, 0.0, "rise")
    words = np.asarray(words)

    def launched(at):
        index = (at - first_edge) / word
        nearest = int(np.rint(index))
        if abs(index - nearest) > 0.25:
            raise MarginError(f"word-clock rise at {at * 1e9:.3f} ns is off the launch timing")
        if not 1 <= nearest < len(words):
            raise MarginError(f"word-clock rise at {at * 1e9:.3f} ns launches no word that was sent")
        return nearest

    shown = []
    for at in window(falls, start, stop):
        n = launched(last_before(rises, at, what="word-clock rise"))
        shown.append((at, words[n, :4], words[n - 1, 4:]))
    for at in window(rises, start, stop):
        n = launched(at) - 1
        shown.append((at, words[n, 4:], words[n, :4]))
    if not shown:
        raise MarginError("no word-clock edge in the compare window")

    setup = hold = np.inf
    checked = 0
    for at, expected, previous in sorted(shown, key=lambda item: item[0]):
        sample = first_after(samples, at, what="rank-1 clock rise")
        for k in np.flatnonzero(expected != previous):
            change = window(crossings(time, outputs[k], 0.0), at, sample)
            if change.size == 0:
                raise MarginError(f"O{k} does not change between the word-clock edge at {at * 1e9:.3f} ns and its sample")
            change = change[0]
            before = last_before(samples, change, what="rank-1 clock rise")
            setup = min(setup, sample - change)
            hold = min(hold, change - before)
            checked += 1
    if checked == 0:
        raise MarginError("no ser8to4 output changes in the compare window")
    return setup, hold


def demux_cell(time, data, clock, start, stop, name="demux12"):
    """Data crossings against every crossing of the cell's internal clock, with the demux bench's guard.

    Clock edges from 50 ps after the first data crossing in the window to 50 ps before the last count.
    Each search reaches 50 ps past its clock edge, so a crossing just after an edge shows as a negative
    setup rather than being missed.
    """
    guard = DEMUX_GUARD
    changes = crossings(time, data, 0.0)
    inside = window(changes, start, stop)
    if inside.size == 0 or inside[-1] < inside[0] + 4 * guard:
        raise MarginError(f"{name} data has no crossings in the compare window")
    first, last = inside[0], inside[-1]
    edges = crossings(time, clock, 0.0)
    edges = edges[edges >= first + guard]
    setup = hold = np.inf
    count = 0
    for at in edges:
        if at >= last - guard:
            break
        if count >= DEMUX_MOST_EDGES:
            raise MarginError(f"{name} has more than {DEMUX_MOST_EDGES} clock edges in the window")
        before = last_before(changes, at + guard, first - guard, f"{name} data crossing")
        after = first_after(changes, at - guard, last + guard, f"{name} data crossing")
        setup = min(setup, at - before)
        hold = min(hold, after - at)
        count += 1
    else:
        raise MarginError(f"{name} clock stops before its last data crossing")
    if count < DEMUX_LEAST_EDGES:
        raise MarginError(f"{name} has only {count} clock edges between its data crossings")
    return setup, hold


def latch_pins(time, signals, clock, edge, half, start, stop):
    """Every change of the signals in the window against the closing edges of clock around it."""
    closing = crossings(time, clock, half, edge)
    setup = hold = np.inf
    for name, values in signals.items():
        changes = window(crossings(time, values, half), start, stop)
        if changes.size == 0:
            raise MarginError(f"{name} does not change in the compare window")
        for at in changes:
            hold = min(hold, at - last_before(closing, at, what=f"closing edge for {name} at"))
            setup = min(setup, first_after(closing, at, what=f"closing edge for {name} at") - at)
    return setup, hold


def sampling_windows(time, word_clock, phases, half, span=PHASE_SPAN):
    """des4to8's sampling windows as (opens, closes): each word clock edge with the crossing of each
    internal phase within span of it, from the earliest of them to the latest.

    A transmission-gate latch decides between its two phases' crossings, and a falling input can be
    lost well before them, so the word clock's own edge bounds the window as well.
    """
    edges = crossings(time, word_clock, half)
    edges = edges[(edges >= time[0] + span) & (edges <= time[-1] - span)]
    if edges.size < 2:
        raise MarginError("the far word clock has fewer than two edges")
    phase_edges = [crossings(time, phase, half) for phase in phases]
    opens, closes = np.empty(edges.size), np.empty(edges.size)
    for index, edge in enumerate(edges):
        found = [edge]
        for number, crossed in enumerate(phase_edges):
            near = crossed[np.abs(crossed - edge) <= span]
            if near.size != 1:
                raise MarginError(f"internal phase {number} crosses {near.size} times within "
                                  f"{span * 1e12:.0f} ps of the word clock edge at {edge * 1e9:.3f} ns")
            found.append(near[0])
        opens[index], closes[index] = min(found), max(found)
    return opens, closes


def window_pins(time, signals, opens, closes, half, start, stop):
    """Each signal's (setup, hold) against the sampling windows: setup from a change to the opening of
    the first window that has not closed before it, hold from the close of the last window that opened
    before it. A change inside a window is negative on both sides."""
    found = {}
    for name, values in signals.items():
        changes = window(crossings(time, values, half), start, stop)
        if changes.size == 0:
            raise MarginError(f"{name} does not change in the compare window")
        setup = hold = np.inf
        for at in changes:
            later = np.flatnonzero(closes >= at)
            earlier = np.flatnonzero(opens <= at)
            if later.size == 0 or earlier.size == 0:
                raise MarginError(f"no sampling window around {name}'s change at {at * 1e9:.3f} ns")
            setup = min(setup, opens[later[0]] - at)
            hold = min(hold, at - closes[earlier[-1]])
        found[name] = (setup, hold)
    return found


def deserialiser_parts(time, columns, half, start, stop):
    """Setup and hold of the far deserialiser from the columns that the lane deck and the des4to8 benches
    write: the retiming flip-flops (S0 and S2 at the rise of their local clock, S1 and S3 at its fall),
    each des4to8 input against its sampling windows, and the word register's inputs against the word
    clock's rise. Returns (retime, pins, word), pins a table of each input's (setup, hold)."""
    clock = columns["ck_retime"]
    word_clock = columns["ck_far"]
    rise = latch_pins(time, {name: columns[f"pin_{name}"] for name in ("s0", "s2")}, clock, "rise", half, start, stop)
    fall = latch_pins(time, {name: columns[f"pin_{name}"] for name in ("s1", "s3")}, clock, "fall", half, start, stop)
    retime = (min(rise[0], fall[0]), min(rise[1], fall[1]))
    opens, closes = sampling_windows(time, word_clock, (columns["ck_des"], columns["ck_des_low"]), half)
    pins = window_pins(time, {f"a{k}": columns[f"pin_a{k}"] for k in range(4)}, opens, closes, half, start, stop)
    word = latch_pins(time, {f"q{k}": columns[f"pin_q{k}"] for k in range(8)}, word_clock, "rise", half, start, stop)
    return retime, pins, word


def order_errors(words):
    """PRBS7 recurrence errors, b(n) = b(n-6) xor b(n-7), of the registers read in serial order.

    Register bit k is serial bit k of its word, bit 0 first, as rx_gearbox takes it. The recurrence
    holds at any start of the stream, so only a shift of the serial stream is allowed.
    """
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 8 or words.shape[0] < 2:
        raise MarginError("the received words are not a table of at least two eight-bit words")
    stream = words.reshape(-1).astype(np.int8)
    wrong = int(np.count_nonzero(stream[7:] != stream[1:-6] ^ stream[:-7]))
    return wrong, stream.size - 7


def word_samples(time, clock, registers, half, start, count):
    """Register voltages 100 ps before each of the first count rises of the word clock after start."""
    edges = crossings(time, clock, half, "rise")
    edges = edges[edges > start]
    if edges.size < count:
        raise MarginError(f"the far word clock gave {edges.size} rises after {start * 1e9:.1f} ns, {count} needed")
    at = edges[:count] - WORD_READ_LEAD
    return np.array([np.interp(at, time, values) for values in registers]).T


def read_words(time, clock, registers, half, start, count):
    return (word_samples(time, clock, registers, half, start, count) > half).astype(np.int8)


def measure(path, vdd, words, first_edge, word, start, words_compared, rank2_span=RANK2_SPAN):
    """The lane's margin figures from lane_margins.txt, in ps, and the word order errors. rank2_span is
    one period of rank 2's clock."""
    time, columns = waves.read(path, COLUMNS)
    stop = time[-1] - word
    if stop <= start:
        raise MarginError(f"{path} ends before the compare window")
    half = vdd / 2
    figures = {}

    setup, hold = rank2(time, {"r1a": columns["r1a"], "r1b": columns["r1b"]}, columns["ck_rank2"], start, stop,
                        rank2_span)
    figures |= {"rank2_setup_ps": setup * 1e12, "rank2_hold_ps": hold * 1e12}

    outputs = [columns[f"o{k}"] for k in range(4)]
    setup, hold = rank1(time, outputs, columns["ck_near"], columns["ck_rank1"], half, words, first_edge, word, start, stop)
    figures |= {"rank1_setup_ps": setup * 1e12, "rank1_hold_ps": hold * 1e12}

    for cell, data, clock in (("e", "qe", "ck_demux2a"), ("o", "qo", "ck_demux2b")):
        setup, hold = demux_cell(time, columns[data], columns[clock], start, stop, f"demux2{cell}")
        figures |= {f"demux2_setup_{cell}_ps": setup * 1e12, f"demux2_hold_{cell}_ps": hold * 1e12}
    figures["demux2_setup_ps"] = min(figures["demux2_setup_e_ps"], figures["demux2_setup_o_ps"])
    figures["demux2_hold_ps"] = min(figures["demux2_hold_e_ps"], figures["demux2_hold_o_ps"])

    retime, pins, register = deserialiser_parts(time, columns, half, start, stop)
    for pin, (setup, hold) in pins.items():
        figures[f"des4to8_setup_{pin}_ps"] = setup * 1e12
        figures[f"des4to8_hold_{pin}_ps"] = hold * 1e12
    des = (min(setup for setup, _ in pins.values()), min(hold for _, hold in pins.values()))
    parts = {"retime": retime, "des": des, "word": register}
    for part, (setup, hold) in parts.items():
        figures[f"des4to8_setup_{part}_ps"] = setup * 1e12
        figures[f"des4to8_hold_{part}_ps"] = hold * 1e12
    figures["des4to8_setup_ps"] = min(setup for setup, _ in parts.values()) * 1e12
    figures["des4to8_hold_ps"] = min(hold for _, hold in parts.values()) * 1e12

    read = read_words(time, columns["ck_far"], [columns[f"pin_q{k}"] for k in range(8)], half, start, words_compared)
    errors, checked = order_errors(read)
    figures |= {"des4to8_order_errors": errors, "des4to8_checked_bits": checked}
    return figures
