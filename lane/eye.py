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
