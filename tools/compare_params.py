#!/usr/bin/env python3
"""Compare two model parameter files key by key against the tolerances of a change that must keep the figures.

Delays (ps, ns) must agree within 1 ps, levels and pulse samples within 0.5 mV, and sigma, noise,
hysteresis, sensitivity and gain within 2 %. Exit 0 when every key holds, 1 when one does not, 2 when
a file cannot be read.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402

RELATIVE = 0.02
EXACT = ("corner", "ui_ps", "spu")
RATIOS = ("offset_sigma_mv", "noise_rms_mv", "latch_hyst_mv", "latch_sens_mv", "rx_gain")


def tolerance(key):
    """('absolute', amount in the key's unit) or ('relative', share) for one key."""
    if key in EXACT:
        return "absolute", 0.0
    if key in RATIOS:
        return "relative", RELATIVE
    if key in params.PULSES:
        return "absolute", 0.5e-3
    unit = key.removesuffix("_half").removesuffix("_near").removesuffix("_far")
    if unit.endswith("_mv"):
        return "absolute", 0.5
    if unit.endswith("_ps"):
        return "absolute", 1.0
    if unit.endswith("_ns"):
        return "absolute", 1e-3
    raise KeyError(f"no tolerance for {key}")


def compare(before, after):
    """Rows (key, worst difference, allowed, unit, holds) for every key of the parameter file."""
    rows = []
    for key in params.KEYS:
        kind, amount = tolerance(key)
        if key == "corner":
            same = before[key] == after[key]
            rows.append((key, 0.0 if same else np.inf, 0.0, "", same))
            continue
        old, new = np.atleast_1d(before[key]).astype(float), np.atleast_1d(after[key]).astype(float)
        if old.shape != new.shape:
            rows.append((key, np.inf, amount, "", False))
            continue
        if kind == "relative":
            scale = np.maximum(np.abs(old), np.abs(new))
            share = np.where(scale > 0, np.abs(new - old) / np.where(scale > 0, scale, 1.0), 0.0)
            worst = float(share.max())
            rows.append((key, worst, amount, "share", worst <= amount))
        else:
            worst = float(np.abs(new - old).max())
            rows.append((key, worst, amount, "abs", worst <= amount + 1e-12))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--all", action="store_true", help="print every key, not only those that fail")
    args = parser.parse_args(argv)
    try:
        before, after = params.read(args.before), params.read(args.after)
    except params.ParameterError as error:
        sys.stderr.write(f"compare_params: {error}\n")
        return 2
    rows = compare(before, after)
    failed = [row for row in rows if not row[4]]
    for key, worst, allowed, unit, holds in rows:
        if args.all or not holds:
            print(f"{key:22s} {worst:12.6g} {allowed:10.4g} {unit:5s} {'ok' if holds else 'FAIL'}")
    print(f"{len(rows) - len(failed)} of {len(rows)} keys hold")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
