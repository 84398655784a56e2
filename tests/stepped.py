import numpy as np


def steps(time, at, values, first, edge=20e-12):
    """Levels that move to values[i] at at[i] over a linear edge, crossing midway exactly at at[i]."""
    points_t, points_v = [0.0], [first]
    level = first
    for t, value in zip(at, values):
        if value != level:
            points_t += [t - edge / 2, t + edge / 2]
            points_v += [level, value]
            level = value
    return np.interp(time, points_t, points_v)
