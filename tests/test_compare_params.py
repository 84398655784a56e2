import re

import pytest

from model.simulate import ROOT
from tools import compare_params

BASE = ROOT / "tests/cases/params_typ.txt"


def changed(tmp_path, name, key, edit):
    """A copy of the base file with the first value of key passed through edit."""
    lines = []
    for line in BASE.read_text().splitlines():
        words = line.split()
        if words and words[0] == key:
            index = 2 if key in compare_params.params.PULSES else 1
            words[index] = repr(edit(float(words[index])))
            line = " ".join(words)
        lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def verdict(before, after):
    return compare_params.main([str(before), str(after)])


def test_equal_files_hold():
    assert verdict(BASE, BASE) == 0


@pytest.mark.parametrize("key, inside, outside", [
    ("far_data_ps", lambda v: v + 0.9, lambda v: v + 1.1),
    ("deskew_ps_half", lambda v: v - 0.9, lambda v: v - 1.1),
    ("pulse_victim", lambda v: v + 0.4e-3, lambda v: v + 0.6e-3),
    ("dac_mv", lambda v: v + 0.4, lambda v: v - 0.6),
    ("latch_sens_mv", lambda v: v * 1.019, lambda v: v * 1.021),
    ("offset_sigma_mv", lambda v: v * 0.981, lambda v: v * 0.979),
    ("div_start_ns", lambda v: v + 0.9e-3, lambda v: v + 1.1e-3),
])
def test_a_key_fails_just_past_its_tolerance_in_both_orders(tmp_path, key, inside, outside):
    near = changed(tmp_path, "near.txt", key, inside)
    far = changed(tmp_path, "far.txt", key, outside)
    assert verdict(BASE, near) == 0 and verdict(near, BASE) == 0
    assert verdict(BASE, far) == 1 and verdict(far, BASE) == 1


def test_a_doubled_sensitivity_fails(tmp_path):
    assert verdict(BASE, changed(tmp_path, "double.txt", "latch_sens_mv", lambda v: 2 * v)) == 1


def test_another_corner_fails(tmp_path):
    path = tmp_path / "corner.txt"
    path.write_text(re.sub(r"(?m)^corner \S+", "corner slow", BASE.read_text()))
    assert verdict(BASE, path) == 1


def test_a_missing_key_cannot_be_compared(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("\n".join(line for line in BASE.read_text().splitlines() if not line.startswith("rx_gain")) + "\n")
    assert verdict(BASE, path) == 2
    assert verdict(path, BASE) == 2


def test_a_garbled_or_absent_file_cannot_be_compared(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(BASE.read_text().replace("rx_gain ", "rx_gain x", 1))
    assert verdict(BASE, path) == 2
    assert verdict(BASE, tmp_path / "none.txt") == 2
