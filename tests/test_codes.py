import numpy as np
import pytest

from lane import codes


def test_sweep_residues_follow_the_clock():
    ui, step = 400e-12, 2e-12
    time = np.arange(0, 40e-9, step)
    # data crossings at 100 ps + k ui, so the eye centre is at 300 ps
    bits = np.resize([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0], time.size)
    data = np.where(bits[((time - 100e-12) // ui).astype(int) % bits.size] == 1, 1.0, -1.0)
    lates = [-60e-12, 0.0, 45e-12, 120e-12]
    clock = np.zeros(time.size)
    segments = []
    for n, late in enumerate(lates):
        inside = (time >= n * 10e-9) & (time < (n + 1) * 10e-9)
        clock[inside] = np.where(((time[inside] - 300e-12 - late) % (2 * ui)) < ui, 1.0, -1.0)
        segments.append((n * 10e-9 + 1e-9, (n + 1) * 10e-9 - 1e-9))
    residues = codes.sweep_residues(time, data, clock, ui, (1e-9, 39e-9), segments)
    assert residues == pytest.approx(lates, abs=3e-12)
