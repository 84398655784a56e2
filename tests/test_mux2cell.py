import re
import sys
from pathlib import Path

import numpy as np
import pytest

from lane import bitcheck, prbs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gen_mux2cell_bits as bits_file  # noqa: E402

UI = 400e-12
START = 5e-9


def levels(bits, times):
    points = np.array(bits_file.pwl_points(bits))
    return np.interp(times, points[:, 0], points[:, 1])


def table(tmp_path, time, volts, name="mux2cell_out.txt"):
    path = tmp_path / name
    path.write_text(" time ydiff\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, volts)))
    return path


def waveform(count, delay=0.8e-9, step=5e-12, edge=50e-12):
    bits = np.resize(prbs.prbs7(127), count)
    time = np.arange(0, delay + (count + 1) * UI, step)
    index = np.clip(((time - delay) // UI).astype(int), 0, count - 1)
    ideal = np.where(bits[index] == 1, 0.5, -0.5)
    width = int(edge / step)
    return time, np.convolve(ideal, np.ones(width) / width, mode="same")


def run_main(monkeypatch, folder, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(sys, "argv", ["bitcheck", "mux2cell_out.txt", "--ui", "400e-12", *arguments])
    return bitcheck.main()


# stimulus
def test_committed_bits_are_the_generators_output():
    assert (ROOT / "benches/mux2cell_bits.spice").read_text() == bits_file.text()


def test_halves_interleave_to_prbs7():
    even, odd = bits_file.halves()
    captures = 600e-12 + 800e-12 * np.arange(even.size)
    stream = np.empty(2 * even.size)
    stream[0::2] = levels(even, captures)
    stream[1::2] = levels(odd, captures)
    assert np.array_equal(stream, prbs.prbs7(bits_file.BITS))


def test_first_edges_fall_between_clock_edges():
    even, odd = bits_file.halves()
    d1 = levels(even, np.array([2.59e-9, 2.6e-9, 2.61e-9, 3.39e-9, 3.4e-9]))
    d2 = levels(odd, np.array([4.99e-9, 5.0e-9, 5.01e-9]))
    assert d1[0] < 0.5 and d1[1] == pytest.approx(0.5) and d1[2] > 0.5
    assert d1[3] > 0.5 and d1[4] == pytest.approx(0.5)
    assert d2[0] < 0.5 and d2[1] == pytest.approx(0.5) and d2[2] > 0.5


def test_edge_is_50_ps():
    even, _ = bits_file.halves()
    time = np.linspace(2.5e-9, 2.7e-9, 20001)
    level = levels(even, time)
    rise = time[np.argmax(level >= 0.9)] - time[np.argmax(level >= 0.1)]
    assert rise == pytest.approx(50e-12, rel=0.05)


# the deck and its bit count
def test_deck_sends_enough_bits():
    deck = (ROOT / "benches/mux2cell.sp").read_text()
    stop = float(re.search(r"(?m)^tran \S+ ([\d.]+)n\s*$", deck).group(1)) * 1e-9
    assert ".include $ROOT/benches/mux2cell_bits.spice" in deck
    assert "wrdata mux2cell_out.txt ydiff" in deck
    assert 600e-12 + bits_file.BITS * UI >= stop
    assert (stop - UI - START) / UI >= 128


def test_clean_stream_at_2g5_has_no_error(tmp_path):
    time, volts = waveform(152)
    assert bitcheck.check(table(tmp_path, time, volts), "ydiff", UI, START) == (0, 142)


def test_flipped_bit_is_counted(tmp_path):
    time, volts = waveform(152)
    volts[(time > 30.1e-9) & (time < 30.3e-9)] *= -1
    errors, count = bitcheck.check(table(tmp_path, time, volts), "ydiff", UI, START)
    assert errors == 1 and count == 142


def test_swapped_halves_fail(tmp_path):
    bits = np.resize(prbs.prbs7(127), 152).reshape(-1, 2)[:, ::-1].ravel()
    time = np.arange(0, 0.8e-9 + 153 * UI, 5e-12)
    index = np.clip(((time - 0.8e-9) // UI).astype(int), 0, 151)
    volts = np.where(bits[index] == 1, 0.5, -0.5)
    errors, count = bitcheck.check(table(tmp_path, time, volts), "ydiff", UI, START)
    assert errors > count / 10


@pytest.mark.parametrize("count", range(130, 142))
@pytest.mark.parametrize("delay", [0.6e-9, 0.75e-9, 0.9e-9])
def test_fewer_than_127_bits_never_pass(tmp_path, count, delay):
    time, volts = waveform(count, delay)
    try:
        compared = bitcheck.check(table(tmp_path, time, volts), "ydiff", UI, START)[1]
    except ValueError:
        return
    assert compared >= 127


def test_short_run_exits_non_zero(tmp_path, monkeypatch):
    time, volts = waveform(130)
    table(tmp_path, time, volts)
    assert run_main(monkeypatch, tmp_path) == 1


def test_full_run_exits_zero(tmp_path, monkeypatch, capsys):
    time, volts = waveform(152)
    table(tmp_path, time, volts)
    assert run_main(monkeypatch, tmp_path) == 0
    assert capsys.readouterr().out == "errors = 0\nbits = 142\n"


def test_missing_table_exits_non_zero(tmp_path, monkeypatch):
    assert run_main(monkeypatch, tmp_path) == 1


def test_garbled_table_exits_non_zero(tmp_path, monkeypatch):
    (tmp_path / "mux2cell_out.txt").write_text(" time ydiff\n0 0.1\n1e-12 nan\n2e-12 0.2\n")
    assert run_main(monkeypatch, tmp_path) == 1
