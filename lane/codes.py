"""Deskew code choice from the deskew block's delay table and the measured sampling phase."""
import numpy as np

from lane import eye


def choose_deskew(residue, delays, current, ui):
    """The code that brings the clock closest to the eye centre.

    residue is the clock's offset from the eye centre measured at code current (positive: late), and
    delays the deskew block's delay at each code. Moving to code c shifts the clock by
    delays[c] - delays[current]; the offset wraps every ui because the latches use both clock edges.
    """
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or delays.size != 16 or not np.isfinite(delays).all():
        raise ValueError("the deskew table must hold 16 finite delays")
    if not 0 <= current < 16 or not np.isfinite(residue):
        raise ValueError("the measured code or residue is out of range")
    shifted = residue + delays - delays[current]
    wrapped = ui / 2 - (ui / 2 - shifted) % ui
    return int(np.argmin(np.abs(wrapped))), float(wrapped[int(np.argmin(np.abs(wrapped)))])


def read_table(path):
    """Sixteen delays in seconds from a deskew table: one 'code delay_ps' pair a line."""
    rows = [line.split() for line in open(path).read().split("\n") if line.strip() and not line.startswith("#")]
    try:
        table = {int(code): float(delay) * 1e-12 for code, delay in rows}
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if sorted(table) != list(range(16)):
        raise ValueError(f"{path}: the table must give codes 0 to 15 once each")
    return np.array([table[code] for code in range(16)])


def sweep_residues(time, data, clock, ui, data_window, segments):
    """Clock offset from the data eye centre in each time segment of a code sweep.

    The data path does not depend on the code, so its crossings are taken over data_window; the
    clock's crossings are taken in each (start, stop) segment.
    """
    data_edges = eye.crossings(time, data, *data_window)
    if data_edges.size < 8:
        raise ValueError("the data has too few crossings")
    centre = np.angle(np.exp(2j * np.pi * data_edges / ui).mean()) / (2 * np.pi) * ui + ui / 2
    residues = []
    for start, stop in segments:
        edges = eye.crossings(time, clock, start, stop)
        if edges.size < 4:
            raise ValueError(f"the clock has too few crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        phase = np.angle(np.exp(2j * np.pi * edges / ui).mean()) / (2 * np.pi) * ui
        residues.append(float(ui / 2 - (ui / 2 - (phase - centre)) % ui))
    return np.array(residues)
