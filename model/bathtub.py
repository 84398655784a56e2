"""Bathtub of a pad eye under stated Gaussian jitter and noise, and its opening at a target error rate.

The eye is a pad waveform at a fixed number of samples a UI, each group of samples one bit with the
bit's centre in its middle, as the model writes it.
"""
import numpy as np
from scipy.special import erfc

from lane import prbs

JITTER_SPAN = 7.5
JITTER_POINTS = 121


def q_function(x):
    return 0.5 * erfc(np.asarray(x) / np.sqrt(2.0))


def sent_bits(volts, per_ui, pattern):
    """The bits sent, from the pattern aligned on the eye centres; a closed centre is an error."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < 4 * per_ui or not np.isfinite(volts).all():
        raise ValueError("the eye waveform is empty or garbled")
    count = volts.size // per_ui
    centres = volts[: count * per_ui].reshape(count, per_ui)[:, per_ui // 2]
    errors, _, offset = prbs.compare((centres > 0).astype(np.int8), pattern)
    if errors:
        raise ValueError(f"the eye is closed at its centre: {errors} of {count} bits are wrong")
    return np.resize(np.roll(np.asarray(pattern), -offset), count)


def curve(volts, per_ui, pattern, jitter_ui, noise_v, loss_v=0.0, phases=None):
    """Error rate against the sampling phase (UI from the bit centre), averaged over the bits.

    Each bit is sampled at its phase plus Gaussian jitter (jitter_ui rms). The sample, less loss_v
    (residual offset and latch sensitivity), must beat Gaussian noise of noise_v rms.
    """
    if jitter_ui < 0 or noise_v < 0:
        raise ValueError("jitter and noise must not be negative")
    volts = np.asarray(volts, dtype=float)
    phases = np.linspace(-0.5, 0.5, 4 * per_ui + 1) if phases is None else np.asarray(phases)
    bits = sent_bits(volts, per_ui, pattern)
    # the first and last bits lack a neighbour on one side
    inner = np.arange(1, bits.size - 1)
    signs = 2.0 * bits[inner] - 1.0
    samples = np.arange(volts.size)
    if jitter_ui > 0:
        jitters = np.linspace(-JITTER_SPAN, JITTER_SPAN, JITTER_POINTS)
        weights = np.exp(-0.5 * jitters ** 2)
        weights /= weights.sum()
        jitters = jitters * jitter_ui
    else:
        jitters, weights = np.zeros(1), np.ones(1)

    rates = np.zeros(phases.size)
    for n, phase in enumerate(phases):
        for jitter, weight in zip(jitters, weights):
            place = (inner + 0.5 + phase + jitter) * per_ui
            margins = signs * np.interp(place, samples, volts) - loss_v
            if noise_v > 0:
                rates[n] += weight * q_function(margins / noise_v).mean()
            else:
                rates[n] += weight * np.mean(margins <= 0)
    return phases, rates


def opening(phases, rates, target=1e-12):
    """Width in UI of the run of phases around the best one whose error rate is at most target."""
    phases, rates = np.asarray(phases), np.asarray(rates)
    best = int(np.argmin(rates))
    if rates[best] > target:
        return 0.0
    left = best
    while left > 0 and rates[left - 1] <= target:
        left -= 1
    right = best
    while right < rates.size - 1 and rates[right + 1] <= target:
        right += 1
    step = phases[1] - phases[0]
    return float(min(1.0, (right - left + 1) * step))


def distances(phases, rates, at, target=1e-12):
    """How far (UI) the sampling instant at can move to each side before the error rate exceeds target."""
    phases, rates = np.asarray(phases), np.asarray(rates)
    rate = np.interp(at, phases, rates)
    if rate > target:
        return 0.0, 0.0
    worse = phases[rates > target]
    left = worse[worse < at]
    right = worse[worse > at]
    return (float(at - left.max()) if left.size else float(at - phases[0]),
            float(right.min() - at) if right.size else float(phases[-1] - at))
