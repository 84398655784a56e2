"""Deskew code choice from the deskew block's delay table and the measured sampling phase."""
import numpy as np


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
