import numpy as np
import pytest

from lane import energy


def test_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    joules = energy.per_bit(time, {"vdd": (1.2, np.full(time.size, 10e-3))}, 10e-9, 90e-9, 2.5e9)
    assert joules == pytest.approx(4.8e-12, rel=1e-3)


def test_pulsed_current_and_two_supplies():
    time = np.linspace(0, 100e-9, 100001)
    pulses = np.where((time * 1e9) % 4 < 1, 40e-3, 0.0)
    joules = energy.per_bit(time, {"a": (1.2, pulses), "b": (np.full(time.size, 1.0), np.full(time.size, 5e-3))}, 0, 100e-9, 2.5e9)
    assert joules == pytest.approx((1.2 * 10e-3 + 5e-3) / 2.5e9, rel=0.01)


def test_window_selects_part_of_run():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 20e-3, 10e-3)
    early = energy.per_bit(time, {"vdd": (1.0, current)}, 0, 40e-9, 1e9)
    late = energy.per_bit(time, {"vdd": (1.0, current)}, 60e-9, 100e-9, 1e9)
    assert early == pytest.approx(2 * late, rel=1e-3)


@pytest.mark.parametrize("case", ["sign", "nan", "none", "window"])
def test_bad_input_fails(case):
    time = np.linspace(0, 100e-9, 1001)
    current = np.full(time.size, 10e-3)
    supplies, stop = {"vdd": (1.2, current)}, 90e-9
    if case == "sign":
        supplies = {"vdd": (1.2, -current)}
    elif case == "nan":
        current[3] = np.nan
    elif case == "none":
        supplies = {}
    else:
        stop = 200e-9
    with pytest.raises(ValueError):
        energy.per_bit(time, supplies, 0, stop, 2.5e9)
