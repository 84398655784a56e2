"""Timing at the first demux12's latch input: the model's edges there against the far clock's samples.

The model writes one line for each edge of the latch input (`edge BOUNDARY TIME_PS LEVEL`, where
boundary m lies between bits m - 1 and m) and one for each sample (`sample BIT TIME_PS RISING DECIDED`,
the instant without its jitter, RISING 1 for the clock's rising crossing).
"""
from pathlib import Path

import numpy as np
from scipy.special import erfc

EDGES = ("rise", "fall")
TARGET = 1e-12


class LatchError(ValueError):
    pass


def read(path):
    """(edges, samples) of a dump: edges {boundary: (time_ps, level)}, samples an array of rows
    (bit, time_ps, rising, decided)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LatchError(f"cannot read {path}: {error.strerror}") from None
    edges, samples = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "edge" and len(words) == 4:
                boundary, time_ps, level = int(words[1]), float(words[2]), int(words[3])
                if level not in (0, 1) or not np.isfinite(time_ps):
                    raise ValueError
                if boundary in edges:
                    raise KeyError(boundary)
                edges[boundary] = (time_ps, level)
            elif words[0] == "sample" and len(words) == 5:
                row = (int(words[1]), float(words[2]), int(words[3]), int(words[4]))
                if row[2] not in (0, 1) or row[3] not in (0, 1) or not np.isfinite(row[1]):
                    raise ValueError
                samples.append(row)
            else:
                raise ValueError
        except KeyError as boundary:
            raise LatchError(f"{path}:{number}: boundary {boundary} has two edges") from None
        except (ValueError, IndexError):
            raise LatchError(f"{path}:{number}: not an edge or sample line: {line[:60]!r}") from None
    if not edges or not samples:
        raise LatchError(f"{path} holds {len(edges)} edges and {len(samples)} samples")
    return edges, np.array(samples, dtype=float)


def sample_margins(edges, samples, first_bit=None, last_bit=None):
    """Early and late margin of every sample in ps, against the edges that start and end its bit.

    A bit whose value equals its neighbour's has no edge on that side, and its margin there is NaN.
    Each sample is taken against bit BIT + s for the one shift s of -1, 0 or +1 that leaves the
    largest smallest margin, because the model labels a sample with the bit whose centre at the pad
    is nearest, not with the bit that the latch input holds. Returns (bits, rising, early, late).
    """
    samples = np.asarray(samples, float)
    keep = np.ones(len(samples), bool)
    if first_bit is not None:
        keep &= samples[:, 0] >= first_bit
    if last_bit is not None:
        keep &= samples[:, 0] <= last_bit
    samples = samples[keep]
    if samples.size == 0:
        raise LatchError("no sample lies in the compared window")
    best = None
    for shift in (0, -1, 1):
        bits = samples[:, 0].astype(int) + shift
        start = np.array([edges.get(bit, (np.nan, 0))[0] for bit in bits])
        end = np.array([edges.get(bit + 1, (np.nan, 0))[0] for bit in bits])
        early, late = samples[:, 1] - start, end - samples[:, 1]
        if np.isnan(early).all() or np.isnan(late).all():
            continue
        worst = min(np.nanmin(early), np.nanmin(late))
        if best is None or worst > best[0]:
            best = (worst, bits, early, late)
    if best is None:
        raise LatchError("the samples' bits have no edges on one side")
    return best[1], samples[:, 2].astype(bool), best[2], best[3]


def margins(edges, samples, first_bit=None, last_bit=None):
    """Smallest early and late margin of each clock edge, in ps: early_rise_ps, late_rise_ps,
    early_fall_ps and late_fall_ps. Every edge must have samples with an edge of data on both sides."""
    _, rising, early, late = sample_margins(edges, samples, first_bit, last_bit)
    found = {}
    for name, chosen in (("rise", rising), ("fall", ~rising)):
        for side, values in (("early", early), ("late", late)):
            picked = values[chosen]
            if picked.size == 0 or np.isnan(picked).all():
                raise LatchError(f"the {name} edge has no sample with a data edge on its {side} side")
            found[f"{side}_{name}_ps"] = float(np.nanmin(picked))
    return found


def q_function(x):
    return 0.5 * erfc(np.asarray(x, float) / np.sqrt(2.0))


def error_rate(early, late, move_ps, jitter_ps):
    """Mean error rate of the samples with the instant moved by move_ps (+ = later) under Gaussian jitter."""
    early, late = np.asarray(early, float), np.asarray(late, float)
    if jitter_ps <= 0:
        raise LatchError("the jitter must be positive")
    wrong = np.nan_to_num(q_function((early + move_ps) / jitter_ps)) + np.nan_to_num(q_function((late - move_ps) / jitter_ps))
    return float(wrong.mean())


def walls(early, late, jitter_ps, target=TARGET, step=0.05):
    """How far in ps the instant can move earlier and later before the error rate passes target;
    0 on a side where it already does."""
    if error_rate(early, late, 0.0, jitter_ps) > target:
        return 0.0, 0.0
    reach = float(np.nanmax(np.concatenate([np.asarray(early, float), np.asarray(late, float)]))) + 10 * jitter_ps
    found = []
    for sign in (-1, 1):
        low, high = 0.0, reach
        while high - low > step:
            middle = 0.5 * (low + high)
            if error_rate(early, late, sign * middle, jitter_ps) > target:
                high = middle
            else:
                low = middle
        found.append(low)
    return found[0], found[1]
