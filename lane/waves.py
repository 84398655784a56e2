"""Reading ngspice's wrdata tables."""
from pathlib import Path

import numpy as np


def read(path, names):
    """Columns of a table written with wr_singlescale and wr_vecnames, by name.

    The first column is time. Every name asked for must be in the header, and every value a number.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise ValueError(f"{path}: the first line must name time and the vectors, not {lines[0][:60]!r}")
    columns = {name.lower(): index for index, name in enumerate(header)}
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
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, {name: table[:, columns[name.lower()]] for name in names}
