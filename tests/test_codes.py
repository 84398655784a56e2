import numpy as np
import pytest

from lane import codes

UI = 400e-12
LINEAR = np.arange(16) * 10e-12 + 300e-12


@pytest.mark.parametrize("residue, expected", [(32e-12, 5), (-32e-12, 11), (0.0, 8), (3e-12, 8)])
def test_moves_against_the_residue(residue, expected):
    code, left = codes.choose_deskew(residue, LINEAR, 8, UI)
    assert code == expected
    assert abs(left) <= 5e-12


def test_wraps_at_half_a_ui():
    # a clock 190 ps late is 210 ps early against the next edge, so more delay is the short way
    code, left = codes.choose_deskew(190e-12, LINEAR, 0, UI)
    assert code == 15 and left == pytest.approx(190e-12 + 150e-12 - UI)


def test_uneven_table_in_both_orders():
    uneven = LINEAR.copy()
    uneven[9] += 15e-12
    assert codes.choose_deskew(-25e-12, uneven, 8, UI)[0] == 9
    assert codes.choose_deskew(-25e-12, uneven[::-1].copy(), 7, UI)[0] == 6


@pytest.mark.parametrize("table", [LINEAR[:15], np.full(16, np.nan)])
def test_bad_table_fails(table):
    with pytest.raises(ValueError):
        codes.choose_deskew(0.0, table, 8, UI)


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("".join(f"{code} {300 + 10 * code}\n" for code in range(16)))
    assert codes.read_table(path)[3] == pytest.approx(330e-12)
    path.write_text("".join(f"{code} {300 + 10 * code}\n" for code in range(15)))
    with pytest.raises(ValueError):
        codes.read_table(path)
    path.write_text("0 x\n")
    with pytest.raises(ValueError):
        codes.read_table(path)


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
