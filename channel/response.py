"""Reading ngspice output of the channel decks and turning a transfer function into a pulse response."""
import re

import numpy as np

from lane import waves

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_table(path, names):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale, the scale first.

    A complex vector takes two columns under the same name and comes back complex.
    """
    _, columns = waves.read(path, names, scale=names[0])
    return columns


def read_figures(text, names):
    """Figures printed as `name = number`, all of `names` required."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures missing from the output: {', '.join(missing)}")
    return {name: found[name] for name in names}


def trapezoid_spectrum(frequencies, width, rise, centre):
    """Spectrum of a 1 V pulse with linear edges of `rise`, `width` wide at half height."""
    return width * np.sinc(frequencies * width) * np.sinc(frequencies * rise) * np.exp(-2j * np.pi * frequencies * centre)


def pulse_from_response(frequencies, response, width, rise, centre, points):
    """Response to the trapezoid pulse from a transfer function sampled at 0, df, 2 df ...

    The spectrum is zero-padded to `points` time samples, so the time step is 1 / (points df)
    and the window is 1 / df long.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    step = frequencies[1] - frequencies[0]
    if frequencies[0] != 0 or step <= 0 or not np.allclose(np.diff(frequencies), step, rtol=1e-6):
        raise ValueError("frequencies must run from 0 in equal steps")
    if points < 2 * (len(frequencies) - 1):
        raise ValueError("too few time points for the frequency range")
    spectrum = np.asarray(response) * trapezoid_spectrum(frequencies, width, rise, centre)
    samples = np.fft.irfft(spectrum, n=points) * points * step
    times = np.arange(points) / (points * step)
    return times, samples
