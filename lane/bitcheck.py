"""Bits of a differential waveform, sampled at the eye centre, against PRBS7.

Used as a bench's post script: it reads the table that the deck wrote with wrdata (time, then the
waveform) in $SIGNOFF_DIR or the folder given, and prints errors and bits.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lane import eye, prbs, waves

PERIOD = prbs.prbs7(127)


def sample_bits(time, volts, ui, start, stop):
    """The bits between start and stop, one a UI at the eye centre."""
    centre = eye.align(time, volts, PERIOD, ui, start, stop)
    first = int(np.ceil((start - centre) / ui))
    last = int(np.floor((stop - centre) / ui))
    samples = np.interp(centre + np.arange(first, last + 1) * ui, time, volts)
    return (samples > 0).astype(np.int8)


def check(path, name, ui, start):
    time, columns = waves.read(path, [name])
    bits = sample_bits(time, columns[name], ui, start, time[-1] - ui)
    errors, count, _ = prbs.compare(bits, PERIOD)
    return errors, count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--name", default="ydiff")
    parser.add_argument("--ui", type=float, required=True, help="seconds")
    parser.add_argument("--start", type=float, default=5e-9, help="seconds")
    args = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.table
    try:
        errors, count = check(path, args.name, args.ui, args.start)
    except (ValueError, FileNotFoundError) as error:
        sys.stderr.write(f"bitcheck: {error}\n")
        return 1
    print(f"errors = {errors}")
    print(f"bits = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
