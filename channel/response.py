"""Reading ngspice output of the channel decks and turning a transfer function into a pulse response."""
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_table(path, names):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under the same name and comes back complex.
    """
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    header = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: data is not finite")

    columns = {}
    for name in names:
        where = [i for i, field in enumerate(header) if field == name]
        if len(where) == 1:
            columns[name] = rows[:, where[0]]
        elif len(where) == 2:
            columns[name] = rows[:, where[0]] + 1j * rows[:, where[1]]
        else:
            raise ValueError(f"{path}: no column {name}")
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
