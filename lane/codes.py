"""Clock phase against the data eye centre in each step of the deskew sweep (benches/rxtiming.sp).

The sweep deck steps the far die's deskew code through 0 to 15 while driver-like sources send PRBS7
and the forwarded clock. The lane takes the code whose clock crossings at the first demux12 lie
nearest the centre of that cell's data eye.
"""
import numpy as np

from lane import eye


def sweep_residues(time, data, clock, ui, data_window, segments):
    """Clock offset from the data eye centre in each time segment of a code sweep.

    The data path does not depend on the code, so its crossings are taken over data_window; the
    clock's crossings are taken in each (start, stop) segment.
    """
    data_edges = eye.crossings(time, data, *data_window)
    if data_edges.size < 8:
        raise ValueError("the data has too few crossings")
    centre = eye.mean_phase(data_edges, ui, ui / 2)
    residues = []
    for start, stop in segments:
        edges = eye.crossings(time, clock, start, stop)
        if edges.size < 4:
            raise ValueError(f"the clock has too few crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        residues.append(eye.mean_phase(edges, ui, -centre))
    return np.array(residues)
