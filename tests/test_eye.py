import numpy as np
import pytest

from lane import eye, prbs

UI = 400e-12


def nrz(bits, amplitude, edge, jitter=0.0, step=2e-12, delay=1e-9):
    """A differential NRZ line: linear edges of the given 0-100 % time, every other edge late by jitter."""
    time = np.arange(0, delay + (len(bits) + 2) * UI, step)
    volts = np.full(time.size, amplitude * (2 * bits[0] - 1.0))
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            at = delay + k * UI + (jitter if k % 2 else -jitter)
            target = amplitude * (2 * bits[k] - 1.0)
            ramp = np.clip((time - at) / edge + 0.5, 0, 1)
            volts = np.where(time >= at - edge / 2, -target + 2 * target * ramp, volts)
    return time, volts


def test_clean_eye_height_and_width():
    bits = np.resize(prbs.prbs7(127), 300)
    time, volts = nrz(bits, 0.15, 80e-12)
    height, width = eye.measure(time, volts, prbs.prbs7(127), UI, 2e-9, time[-1] - 2e-9)
    assert height == pytest.approx(0.30, abs=0.01)
    assert width == pytest.approx(1.0, abs=0.02)


def test_jitter_narrows_width():
    bits = np.resize(prbs.prbs7(127), 300)
    time, volts = nrz(bits, 0.15, 20e-12, jitter=40e-12)
    _, width = eye.measure(time, volts, prbs.prbs7(127), UI, 2e-9, time[-1] - 2e-9)
    assert width == pytest.approx((UI - 80e-12) / UI, abs=0.02)


def test_weak_bit_sets_height_wherever_it_stands():
    pattern = prbs.prbs7(127)
    bits = np.resize(pattern, 300)
    time, volts = nrz(bits, 0.15, 20e-12)
    for first in (True, False):
        squeezed = volts.copy()
        ones = np.flatnonzero(bits == 1)
        pick = ones[5] if first else ones[-6]
        window = (time > 1e-9 + pick * UI) & (time < 1e-9 + (pick + 1) * UI)
        squeezed[window] *= 0.5
        height, _ = eye.measure(time, squeezed, pattern, UI, 2e-9, time[-1] - 2e-9)
        assert height == pytest.approx(0.075 + 0.15, abs=0.01)


def test_inverted_line_reads_closed():
    pattern = prbs.prbs7(127)
    time, volts = nrz(np.resize(pattern, 300), 0.15, 20e-12)
    height, width = eye.measure(time, -volts, pattern, UI, 2e-9, time[-1] - 2e-9)
    assert height < 0 and width < 0.2


def test_half_ui_closes_eye():
    # twice the UI would sample a decimated PRBS7, which is the same sequence, so half is tried
    pattern = prbs.prbs7(127)
    time, volts = nrz(np.resize(pattern, 300), 0.15, 20e-12)
    height, _ = eye.measure(time, volts, pattern, UI / 2, 2e-9, time[-1] - 2e-9)
    assert height < 0.05


@pytest.mark.parametrize("case", ["nan", "short", "window"])
def test_garbled_input_fails(case):
    pattern = prbs.prbs7(127)
    time, volts = nrz(np.resize(pattern, 300), 0.15, 20e-12)
    start, stop = 2e-9, time[-1] - 2e-9
    if case == "nan":
        volts[100] = np.nan
    elif case == "short":
        stop = start + 50 * UI
    else:
        stop = time[-1] + 1e-9
    with pytest.raises(ValueError):
        eye.measure(time, volts, pattern, UI, start, stop)


def square(time, period, delay):
    return np.where(((time - delay) % period) < period / 2, 1.0, -1.0)


@pytest.mark.parametrize("late", [0.0, 60e-12, -90e-12])
def test_phase_offset_sign_and_size(late):
    pattern = prbs.prbs7(127)
    time, data = nrz(np.resize(pattern, 140), 0.2, 20e-12)
    # data edges sit at 1 ns + k UI, so the eye centre is half a UI after them
    clock = square(time, 2 * UI, 1e-9 + UI / 2 + late)
    assert eye.phase_offset(time, data, clock, UI, 2e-9, 50e-9) == pytest.approx(late, abs=3e-12)


def test_phase_offset_needs_a_clock():
    pattern = prbs.prbs7(127)
    time, data = nrz(np.resize(pattern, 140), 0.2, 20e-12)
    with pytest.raises(ValueError):
        eye.phase_offset(time, data, np.ones(time.size), UI, 2e-9, 50e-9)


@pytest.mark.parametrize("phase, shift, expected", [(30e-12, 0.0, 30e-12), (30e-12, UI / 2, -170e-12),
                                                    (-150e-12, -100e-12, 150e-12), (0.0, UI / 2, UI / 2)])
def test_mean_phase_wraps_into_half_a_ui(phase, shift, expected):
    edges = phase + UI * np.arange(-20, 20) + np.resize([-5e-12, 5e-12], 40)
    assert eye.mean_phase(edges, UI, shift) == pytest.approx(expected, abs=1e-13)
