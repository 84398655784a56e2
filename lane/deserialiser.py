"""Far deserialiser figures from the table that benches/des4to8.sp and des4to8_half.sp write, as their post script.

Margins are taken at the lane's pins and edges (lane/margins.py), and the words are read at the word
register's outputs in serial order.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lane import margins, waves

PINS = [f"a{k}" for k in range(4)]
REGISTER = [f"q{k}" for k in range(8)]
COLUMNS = ("supply", "data_first", "ck_first", "ck_retime", "ck_far", "ck_des", "ck_des_low", "retime_des_current",
           *(f"pin_s{k}" for k in range(4)),
           *(f"pin_{pin}" for pin in PINS), *(f"pin_{bit}" for bit in REGISTER), *(f"reg_{bit}" for bit in REGISTER))

LEAST_CHANGES = 10
LEAST_BITS = 100
WORD_CLOCK_TOLERANCE = 0.05


def changes(time, values, half, start, stop):
    return margins.window(margins.crossings(time, values, half), start, stop).size


def word_clock_rises(time, clock, half, word, start):
    """Rises of the word clock after start, which must come one word apart up to the end of the run."""
    rises = margins.crossings(time, clock, half, "rise")
    rises = rises[rises > start]
    if rises.size < 2 or rises[-1] < time[-1] - 1.5 * word:
        raise margins.MarginError(f"the far word clock does not run from {start * 1e9:.1f} ns to the end of the run")
    spacing = np.diff(rises)
    if np.any(np.abs(spacing - word) > WORD_CLOCK_TOLERANCE * word):
        raise margins.MarginError(f"the far word clock's rises are {spacing.min() * 1e9:.3f} to {spacing.max() * 1e9:.3f} ns "
                                  f"apart, not one word of {word * 1e9:.3f} ns")
    return rises


def measure(path, ui, start):
    time, columns = waves.read(path, COLUMNS)
    word = 8 * ui
    stop = time[-1] - word
    if stop <= start + 2 * word:
        raise margins.MarginError(f"{path} ends at {time[-1] * 1e9:.1f} ns, before the window from {start * 1e9:.1f} ns")
    half = columns["supply"][0] / 2
    if not 0.5 < half < 0.7:
        raise margins.MarginError(f"{path}: the supply reads {2 * half:.3f} V, outside 1.0 to 1.4 V")
    word_clock = columns["ck_far"]
    rises = word_clock_rises(time, word_clock, half, word, start)
    figures = {}

    # first demux12, its clock edges against the bits at its input
    setup, hold = margins.demux_cell(time, columns["data_first"], columns["ck_first"], start, stop, "first demux12")
    figures |= {"first_setup_ps": setup * 1e12, "first_hold_ps": hold * 1e12}

    retime, pins, register = margins.deserialiser_parts(time, columns, half, start, stop)
    figures |= {"retime_setup_ps": retime[0] * 1e12, "retime_hold_ps": retime[1] * 1e12}
    for pin, (setup, hold) in pins.items():
        figures[f"des4to8_setup_{pin}_ps"] = setup * 1e12
        figures[f"des4to8_hold_{pin}_ps"] = hold * 1e12
    figures["des4to8_setup_ps"] = min(setup for setup, _ in pins.values()) * 1e12
    figures["des4to8_hold_ps"] = min(hold for _, hold in pins.values()) * 1e12
    figures |= {"word_setup_ps": register[0] * 1e12, "word_hold_ps": register[1] * 1e12}

    # The word register's inputs change only four to eight times in a hundred bits, so only the latch inputs are held
    # to a least count.
    checked = {name: columns[f"pin_{name}"] for name in ("s0", "s1", "s2", "s3", *PINS)}
    counts = {name: changes(time, values, half, start, stop) for name, values in checked.items()}
    fewest = min(counts, key=counts.get)
    if counts[fewest] < LEAST_CHANGES:
        raise margins.MarginError(f"{fewest} changes {counts[fewest]} times in the window, fewer than {LEAST_CHANGES}")
    figures["fewest_changes"] = counts[fewest]

    # words at the register's outputs, bit k as serial bit k
    words = margins.read_words(time, word_clock, [columns[f"reg_{bit}"] for bit in REGISTER], half, start, rises.size)
    errors, bits = margins.order_errors(words)
    if bits < LEAST_BITS:
        raise margins.MarginError(f"only {bits} bits can be checked, {LEAST_BITS} needed")
    figures |= {"word_errors": errors, "checked_bits": bits}

    inside = (time >= start) & (time <= stop)
    figures["retime_des_ua"] = np.trapezoid(columns["retime_des_current"][inside], time[inside]) / (time[inside][-1] - time[inside][0]) * 1e6

    for name, value in figures.items():
        if not math.isfinite(value):
            raise margins.MarginError(f"{name} came out as {value}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="the deck's table, in $SIGNOFF_DIR or else the working folder")
    parser.add_argument("--ui", type=float, required=True, help="seconds")
    parser.add_argument("--start", type=float, required=True, help="start of the window, seconds")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.table
    try:
        figures = measure(path, args.ui, args.start)
    except (ValueError, FileNotFoundError) as error:
        sys.stderr.write(f"deserialiser: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
