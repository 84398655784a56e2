import numpy as np
import pytest

from lane import prbs
from model import bathtub

PATTERN = prbs.prbs7(127)
PER_UI = 32


def square_eye(amplitude=0.25, start=5, periods=3):
    """NRZ with vertical edges half a UI from each bit centre: the bit's first sample lies on its edge."""
    levels = amplitude * (2.0 * np.resize(np.roll(PATTERN, -start), periods * 127) - 1.0)
    volts = np.repeat(levels, PER_UI)
    volts[PER_UI::PER_UI] = (levels[:-1] + levels[1:]) / 2
    return volts


def test_jitter_alone_sets_the_width():
    phases, rates = bathtub.curve(square_eye(), PER_UI, PATTERN, jitter_ui=0.025, noise_v=0.001)
    # Q(7.0) at about half the bits, which have a transition on that side
    assert bathtub.opening(phases, rates) == pytest.approx(1 - 2 * 7.0 * 0.025, abs=0.01)


def test_more_jitter_gives_less_width():
    phases, rates = bathtub.curve(square_eye(), PER_UI, PATTERN, jitter_ui=0.05, noise_v=0.001)
    assert bathtub.opening(phases, rates) == pytest.approx(1 - 2 * 7.0 * 0.05, abs=0.01)


def test_noise_against_the_opening():
    # 0.25 V against 30 mV rms is Q(8.3): open; against 40 mV, Q(6.25): closed at every phase
    phases, rates = bathtub.curve(square_eye(), PER_UI, PATTERN, jitter_ui=0.0, noise_v=0.030)
    assert bathtub.opening(phases, rates) > 0.9
    phases, rates = bathtub.curve(square_eye(), PER_UI, PATTERN, jitter_ui=0.0, noise_v=0.040)
    assert bathtub.opening(phases, rates) == 0.0
    # a loss of 50 mV closes it at 30 mV of noise as well
    phases, rates = bathtub.curve(square_eye(), PER_UI, PATTERN, jitter_ui=0.0, noise_v=0.030, loss_v=0.05)
    assert bathtub.opening(phases, rates) == 0.0


def test_opening_is_around_the_best_phase():
    phases = np.linspace(-0.5, 0.5, 11)
    rates = np.array([1, 1e-3, 1e-13, 1e-14, 1e-3, 1e-13, 1e-14, 1e-15, 1e-13, 1e-5, 1])
    assert bathtub.opening(phases, rates) == pytest.approx(0.4)
    assert bathtub.opening(phases, rates[::-1]) == pytest.approx(0.4)


def test_inverted_or_garbled_eye_fails():
    with pytest.raises(ValueError, match="closed"):
        bathtub.curve(-square_eye(), PER_UI, PATTERN, 0.01, 0.001)
    with pytest.raises(ValueError, match="garbled"):
        bathtub.curve(np.array([0.1, np.nan] * 400), PER_UI, PATTERN, 0.01, 0.001)
    with pytest.raises(ValueError):
        bathtub.curve(square_eye(), PER_UI, PATTERN, -0.01, 0.001)


def test_distances_from_the_sampling_instant():
    phases = np.linspace(-0.5, 0.5, 11)
    rates = np.array([1, 1e-3, 1e-13, 1e-14, 1e-14, 1e-15, 1e-14, 1e-13, 1e-5, 1e-3, 1])
    assert bathtub.distances(phases, rates, 0.1) == pytest.approx((0.5, 0.2))
    assert bathtub.distances(phases, rates, -0.2) == pytest.approx((0.2, 0.5))
    assert bathtub.distances(phases, rates, 0.35) == (0.0, 0.0)
