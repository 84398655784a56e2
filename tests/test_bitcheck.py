import numpy as np
import pytest

from lane import bitcheck, prbs

UI = 800e-12


def table(tmp_path, volts, time):
    path = tmp_path / "out.txt"
    path.write_text(" time ydiff\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, volts)))
    return path


def waveform(bits, edge=60e-12, step=5e-12, delay=1.3e-9):
    time = np.arange(0, delay + (len(bits) + 1) * UI, step)
    index = np.clip(((time - delay) // UI).astype(int), 0, len(bits) - 1)
    ideal = np.where(bits[index] == 1, 0.5, -0.5)
    width = int(edge / step)
    return time, np.convolve(ideal, np.ones(width) / width, mode="same")


def test_clean_prbs_has_no_error(tmp_path):
    bits = np.resize(prbs.prbs7(127), 160)
    time, volts = waveform(bits)
    assert bitcheck.check(table(tmp_path, volts, time), "ydiff", UI, 5e-9) == (0, 155)


def test_flipped_bits_are_counted(tmp_path):
    bits = np.resize(prbs.prbs7(127), 160)
    bits[[40, 41, 90]] ^= 1
    time, volts = waveform(bits)
    errors, count = bitcheck.check(table(tmp_path, volts, time), "ydiff", UI, 5e-9)
    assert errors == 3 and count == 155


def test_half_the_ui_fails(tmp_path):
    bits = np.resize(prbs.prbs7(127), 160)
    time, volts = waveform(bits)
    errors, count = bitcheck.check(table(tmp_path, volts, time), "ydiff", UI / 2, 5e-9)
    assert errors > count / 5


def test_missing_column_fails(tmp_path):
    bits = np.resize(prbs.prbs7(127), 160)
    time, volts = waveform(bits)
    with pytest.raises(ValueError):
        bitcheck.check(table(tmp_path, volts, time), "other", UI, 5e-9)
