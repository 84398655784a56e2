"""Eye height and width of a differential waveform against the bits that were sent."""
import numpy as np

from lane import margins

PHASES = 400


def crossings(time, volts, start, stop):
    """Times where the waveform crosses zero between start and stop, by linear interpolation."""
    inside = (time >= start) & (time <= stop)
    return margins.crossings(time[inside], volts[inside])


def mean_phase(edges, ui, shift=0.0):
    """Circular mean of the edges modulo ui, plus shift, wrapped into (-ui/2, ui/2]."""
    angle = np.angle(np.exp(2j * np.pi * np.asarray(edges, float) / ui).mean())
    return float(ui / 2 - (ui / 2 - angle / (2 * np.pi) * ui - shift) % ui)


def align(time, volts, bits, ui, start, stop):
    """Time of the centre of bit 0 of the periodic pattern.

    The bit centre lies half a UI from the circular mean of the zero crossings. The bit index comes
    from correlation with the sent bits at that phase. The pattern's polarity is never flipped, so an
    inverted line does not align.
    """
    bits = np.asarray(bits)
    period = bits.size
    edges = crossings(time, volts, start, stop)
    if edges.size < 8:
        raise ValueError("the waveform has too few crossings to find the bit phase")
    phase = mean_phase(edges - start, ui, ui / 2) % ui
    count = int((stop - start - phase) / ui)
    if count < period:
        raise ValueError("the window holds less than one period of the pattern")
    samples = np.interp(start + phase + ui * np.arange(count), time, volts)
    tiled = np.resize(2.0 * bits - 1.0, period + count)
    scores = [float(np.dot(samples - samples.mean(), tiled[offset:offset + count])) for offset in range(period)]
    offset = int(np.argmax(scores))
    # sample k at start + phase + k ui carries bit (offset + k) mod period
    return start + phase - offset * ui


def measure(time, volts, bits, ui, start, stop):
    """(height in volts, width in UI) of the eye between start and stop.

    Height is the largest vertical opening over the phases of a UI, taken as the lowest one minus the
    highest zero. Width is the share of phases whose opening is positive. The phases span one UI
    centred on the aligned bit centre.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size < 2 or time.size != volts.size or not np.isfinite(volts).all():
        raise ValueError("the waveform is empty or garbled")
    if ui <= 0 or stop <= start or start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the waveform")
    bits = np.asarray(bits)
    centre = align(time, volts, bits, ui, start, stop)
    first = int(np.ceil((start - centre) / ui + 0.5))
    last = int(np.floor((stop - centre) / ui - 0.5))
    if last - first < bits.size:
        raise ValueError("the window holds less than one period of the pattern")
    index = np.arange(first, last + 1)
    ones = bits[index % bits.size] == 1
    if ones.all() or not ones.any():
        raise ValueError("the pattern must hold both ones and zeros")
    openings = np.empty(PHASES)
    for n, phase in enumerate((np.arange(PHASES) + 0.5) / PHASES - 0.5):
        samples = np.interp(centre + (index + phase) * ui, time, volts)
        openings[n] = samples[ones].min() - samples[~ones].max()
    return float(openings.max()), float(np.count_nonzero(openings > 0) / PHASES)


def phase_offset(time, data, clock, ui, start, stop):
    """Clock crossings against the centre of the data eye, in seconds within (-ui/2, ui/2].

    The data eye centre lies half a UI from the circular mean of the data crossings; positive means
    the clock crosses after the centre. Both edges of the clock count, so its period must be 2 ui.
    """
    data_edges, clock_edges = crossings(time, data, start, stop), crossings(time, clock, start, stop)
    if data_edges.size < 8 or clock_edges.size < 8:
        raise ValueError("the data or the clock has too few crossings")
    return mean_phase(clock_edges, ui, -mean_phase(data_edges, ui) - ui / 2)


LEAST_EDGES = 8


def boundary_crossings(edges, boundary):
    """First and last crossing at each bit boundary that has one, as dicts keyed by boundary index."""
    indices, first = np.unique(boundary, return_index=True)
    last = np.r_[first[1:], boundary.size] - 1
    return dict(zip(indices.tolist(), edges[first])), dict(zip(indices.tolist(), edges[last]))


def latch_timing(time, data, clock, ui, start, stop):
    """Each clock edge against the eye of the bits that it samples, between start and stop, in seconds.

    Data crossings are assigned to their nearest bit boundary on the grid of their circular mean.
    Every edge of one kind samples the bit slot that the mean of its crossings falls in, so rises and
    falls must take slots of opposite parity. That edge's eye opens at the latest crossing on the
    boundaries before its slots and closes at the earliest one on the boundaries after them, all folded
    onto one slot. For each of "rise" and "fall" it gives the clock against the centre of that eye
    (positive when late), the eye's width, and the least time from an edge to the crossing that opens
    its own slot (early) and to the one that closes it (late). "width" is the UI less the spread of
    every data crossing.
    """
    time, data, clock = (np.asarray(values, float) for values in (time, data, clock))
    if time.ndim != 1 or time.size < 2 or data.shape != time.shape or clock.shape != time.shape:
        raise ValueError("the data, the clock and their time scale differ in length")
    if not (np.isfinite(data).all() and np.isfinite(clock).all()):
        raise ValueError("the data or the clock holds a value that is not a finite number")
    if ui <= 0 or stop <= start or start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the waveform")

    inside = (time >= start) & (time <= stop)
    data_edges = margins.crossings(time[inside], data[inside])
    if data_edges.size < LEAST_EDGES:
        raise ValueError(f"the data crosses {data_edges.size} times in the window, at least {LEAST_EDGES} needed")
    grid = start + mean_phase(data_edges - start, ui)
    boundary = np.rint((data_edges - grid) / ui).astype(int)
    deviation = data_edges - grid - boundary * ui
    first_at, last_at = boundary_crossings(data_edges, boundary)
    found = {"width": ui - (deviation.max() - deviation.min())}

    parities = {}
    for edge in ("rise", "fall"):
        edges = margins.crossings(time[inside], clock[inside], 0.0, edge)
        if edges.size < LEAST_EDGES:
            raise ValueError(f"the clock has {edges.size} {edge} crossings in the window, at least {LEAST_EDGES} needed")
        gaps = np.diff(edges)
        if gaps.min() < 1.5 * ui or gaps.max() > 2.5 * ui:
            raise ValueError(f"the clock's {edge} crossings are {gaps.min() * 1e12:.0f} to {gaps.max() * 1e12:.0f} ps apart, "
                             f"not two UI")

        # slot k runs from boundary k to boundary k + 1
        place = mean_phase(edges - grid - ui / 2, ui)
        slot = np.rint((edges - grid - ui / 2 - place) / ui).astype(int)
        parity = set((slot % 2).tolist())
        if len(parity) != 1:
            raise ValueError(f"the clock's {edge} crossings fall in bit slots of both parities")
        parities[edge] = parity.pop()

        opening = deviation[boundary % 2 == parities[edge]]
        closing = deviation[boundary % 2 != parities[edge]]
        if opening.size == 0 or closing.size == 0:
            raise ValueError(f"the bits sampled on the clock's {edge} crossings have no crossing on one side")
        opens, closes = opening.max(), ui + closing.min()
        position = float(np.mean(edges - grid - slot * ui))

        early = [at - last_at[k] for at, k in zip(edges, slot.tolist()) if k in last_at]
        late = [first_at[k + 1] - at for at, k in zip(edges, slot.tolist()) if k + 1 in first_at]
        if min(len(early), len(late)) < LEAST_EDGES:
            raise ValueError(f"fewer than {LEAST_EDGES} of the clock's {edge} crossings have a data crossing on each side")
        found[edge] = {"centre": position - (opens + closes) / 2, "width": closes - opens,
                       "early": float(min(early)), "late": float(min(late))}

    if parities["rise"] == parities["fall"]:
        raise ValueError("the clock's rise and fall crossings sample the same bits")
    return found
