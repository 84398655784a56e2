#!/usr/bin/env python3
"""Write benches/mux2cell_bits.spice, the two PRBS7 halves that benches/mux2cell.sp sends into rank 2.

Output bit j sits in the 400 ps that start at 600 ps + j * 400 ps. D1 carries the even bits and D2
the odd ones, each held for 800 ps from 200 ps + m * 800 ps, so every change falls midway between two
rising edges of the I clock. Each source steps between 0 and 1 on a raised cosine, and the deck scales
it to CML levels.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import prbs  # noqa: E402

OUTPUT = ROOT / "benches/mux2cell_bits.spice"
BITS = 152
HALF_PERIOD = 800e-12
FIRST_CHANGE = 200e-12
EDGE = 50e-12

# a raised cosine rises from 10 to 90 % in 0.59 of its span
SPAN = EDGE / 0.59
SHAPE = 0.5 - 0.5 * np.cos(np.pi * np.arange(9) / 8)


def halves(count=BITS):
    """D1 and D2 bits, the even and odd bits of the PRBS7 stream."""
    stream = prbs.prbs7(count)
    return stream[0::2], stream[1::2]


def pwl_points(bits):
    """(time, level) pairs of one half, held from FIRST_CHANGE + m * HALF_PERIOD."""
    points = [(0.0, float(bits[0]))]
    for index in range(1, bits.size):
        before, after = bits[index - 1], bits[index]
        if after != before:
            at = FIRST_CHANGE + index * HALF_PERIOD
            points += zip(at + SPAN * (np.arange(9) / 8 - 0.5), before + (after - before) * SHAPE)
    return points


def source_line(name, node, bits):
    pairs = [f"{t:.5e}, {v:.4f}" for t, v in pwl_points(bits)]
    rows = [", ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return f"{name} {node} 0 v = pwl(time,\n+ " + ",\n+ ".join(rows) + ")\n"


def text(count=BITS):
    even, odd = halves(count)
    return (
        f"* written by benches/gen_mux2cell_bits.py ({count} bits of PRBS7), do not edit\n"
        + source_line("bd1", "d1_bit", even)
        + source_line("bd2", "d2_bit", odd)
    )


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    args.output.write_text(text())


if __name__ == "__main__":
    main()
