import numpy as np
import pytest

from model import extract, params


def test_block_run_costs_are_a_comment(tmp_path, parameter_values):
    runs = [("pulse full", 88.04, 17410), ("pulse half", 62.5, 12293), ("mismatch", 12.6, None)]
    text = extract.parameter_text("typ", parameter_values, 163.1, runs)
    line = [line for line in text.splitlines() if line.startswith("# CPU s")]
    assert line == ["# CPU s and Newton iterations of each block run: pulse full 88.0 (17410), pulse half 62.5 (12293), mismatch 12.6"]
    path = tmp_path / "params.txt"
    path.write_text(text)
    assert params.read(path)["corner"] == "typ"


def test_no_runs_no_comment(parameter_values):
    assert "# CPU s" not in extract.parameter_text("typ", parameter_values, 0)


def test_clipped_ramp_is_the_whole_triangle_advanced_by_whole_clock_periods(tmp_path):
    delay = 150e-12
    clipped = extract.ramp_stimulus(tmp_path, 1.2, delay)
    whole = extract.latch_ramp(delay, clipped[0][0])
    shift = extract.RAMP_CLIP * 2 * extract.UI
    at = lambda ramp, t: np.interp(t, [point[0] for point in ramp], [point[1] for point in ramp])
    # the rising leg is advanced by the clip, the falling one by three times as much
    rising = np.linspace(clipped[0][0], clipped[1][0], 499)
    falling = np.linspace(clipped[1][0], clipped[2][0], 499)
    assert np.allclose(at(clipped, rising), at(whole, rising + shift), atol=1e-9)
    assert np.allclose(at(clipped, falling), at(whole, falling + 3 * shift), atol=1e-9)
    assert (3 * shift / (2 * extract.UI)) % 1 == pytest.approx(0, abs=1e-9)
    assert 40 < clipped[1][1] < extract.RAMP_MV
    assert clipped[-1][0] - clipped[0][0] == pytest.approx(2 * extract.RAMP_LEG - 4 * shift, abs=1e-15)


def test_behavioural_clock_has_the_pulse_sources_shape(tmp_path):
    delay, stop = 150e-12, 12e-9
    pulse = extract.clock_sources(1.2, delay)[0]
    shape = pulse.split("pulse(")[1].rstrip(")").split()
    low, high, begin = float(shape[0]), float(shape[1]), float(shape[2])
    line = extract.clock_sources(1.2, delay, stop)[0]
    values = np.array(line.split("pwl(time,")[1].rstrip(")").split(","), float)
    times, volts = values[0::2], values[1::2]
    assert np.all(np.diff(times) >= 0) and times[-1] >= stop
    at = lambda t: np.interp(t, times, volts)
    period = 2 * extract.UI
    for cycle in range(3):
        start = begin + cycle * period
        assert at(start - 1e-12) == pytest.approx(low) and at(start + 30e-12) == pytest.approx(0.5 * (low + high))
        assert at(start + 200e-12) == pytest.approx(high) and at(start + 600e-12) == pytest.approx(low)
    minus = extract.clock_sources(1.2, delay, stop)[1]
    assert np.allclose(np.array(minus.split("pwl(time,")[1].rstrip(")").split(","), float)[1::2], low + high - volts)
