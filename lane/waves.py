"""Reading ngspice's wrdata tables."""
from pathlib import Path

import numpy as np


def read(path, names, scale="time"):
    """Scale and named columns of a table written with wr_singlescale and wr_vecnames.

    The first column is the scale (time, or frequency for an ac table) and must not run backwards.
    A complex vector takes two columns under one name and comes back complex. Every name asked for
    must be in the header, and every value a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != scale:
        raise ValueError(f"{path}: the first line must name {scale} and the vectors, not {lines[0][:60]!r}")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), []).append(index)
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: rows are missing or ragged")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: a value is not a finite number")
    axis = table[:, 0]
    if np.any(np.diff(axis) < 0):
        raise ValueError(f"{path}: {scale} runs backwards")

    def column(name):
        where = columns[name.lower()]
        if len(where) == 1:
            return table[:, where[0]]
        if len(where) == 2:
            return table[:, where[0]] + 1j * table[:, where[1]]
        raise ValueError(f"{path}: {len(where)} columns named {name}")

    return axis, {name: column(name) for name in names}
