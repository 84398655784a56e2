import numpy as np
import pytest

from model import latch

UI = 400.0


def dump(tmp_path, bits, edge_at, sample_at, rising_first=True):
    """A dump of a bit stream whose edges sit edge_at(m) ps after boundary m and whose samples sit
    sample_at(n) ps after bit n's centre; the clock's rising crossing samples the even bits."""
    lines = []
    for m in range(1, len(bits)):
        if bits[m] != bits[m - 1]:
            lines.append(f"edge {m} {(m - 0.5) * UI + edge_at(m):.3f} {bits[m]}")
    for n in range(len(bits)):
        rising = (n % 2 == 0) == rising_first
        lines.append(f"sample {n} {n * UI + sample_at(n):.3f} {int(rising)} {bits[n]}")
    path = tmp_path / "latch.txt"
    path.write_text("\n".join(lines) + "\n")
    return latch.read(path)


BITS = [0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1] * 4


def test_centred_samples_leave_half_a_ui(tmp_path):
    edges, samples = dump(tmp_path, BITS, lambda m: 0.0, lambda n: 0.0)
    assert latch.margins(edges, samples) == pytest.approx(
        {"early_rise_ps": 200, "late_rise_ps": 200, "early_fall_ps": 200, "late_fall_ps": 200})


def test_late_falling_edge_is_seen_on_its_own(tmp_path):
    # the odd bits, which the falling edge takes, are sampled 30 ps late
    edges, samples = dump(tmp_path, BITS, lambda m: 0.0, lambda n: 30.0 * (n % 2))
    found = latch.margins(edges, samples)
    assert found == pytest.approx({"early_rise_ps": 200, "late_rise_ps": 200, "early_fall_ps": 230, "late_fall_ps": 170})
    edges, samples = dump(tmp_path, BITS, lambda m: 0.0, lambda n: 30.0 * (n % 2), rising_first=False)
    found = latch.margins(edges, samples)
    assert found == pytest.approx({"early_rise_ps": 230, "late_rise_ps": 170, "early_fall_ps": 200, "late_fall_ps": 200})


def test_the_worst_edge_sets_each_side(tmp_path):
    # boundary 4 comes 40 ps late, boundary 9 (ending bit 8) 25 ps early
    shift = {4: 40.0, 9: -25.0}
    edges, samples = dump(tmp_path, BITS, lambda m: shift.get(m, 0.0), lambda n: 0.0)
    found = latch.margins(edges, samples)
    assert found["early_rise_ps"] == pytest.approx(160)
    assert found["late_rise_ps"] == pytest.approx(175)
    assert found["early_fall_ps"] == pytest.approx(200)
    # the compared window leaves both out
    found = latch.margins(edges, samples, first_bit=16, last_bit=40)
    assert found["early_rise_ps"] == pytest.approx(200) and found["late_rise_ps"] == pytest.approx(200)


def test_a_sample_past_its_bit_is_taken_on_the_next(tmp_path):
    # 250 ps late, every sample lies in the next bit, 50 ps after its start
    edges, samples = dump(tmp_path, BITS, lambda m: 0.0, lambda n: 250.0)
    found = latch.margins(edges, samples, first_bit=2, last_bit=50)
    assert found["early_rise_ps"] == pytest.approx(50) and found["late_rise_ps"] == pytest.approx(350)


def test_margin_goes_negative_when_no_shift_fits(tmp_path):
    # bit 7 starts 300 ps late, so its sample lies before it
    edges, samples = dump(tmp_path, BITS, lambda m: 300.0 if m == 7 else 0.0, lambda n: 0.0)
    _, _, early, late = latch.sample_margins(edges, samples)
    assert np.nanmin(early) == pytest.approx(-100)


@pytest.mark.parametrize("text, message", [
    ("", "0 edges"),
    ("edge 1 400.0 1\n", "0 samples"),
    ("edge 1 400.0 1\nsample 0 0.0 1\n", "not an edge or sample"),
    ("edge 1 400.0 2\nsample 0 0.0 1 0\n", "not an edge or sample"),
    ("edge 1 400.0 1\nedge 1 410.0 0\nsample 0 0.0 1 0\n", "two edges"),
    ("edge 1 nan 1\nsample 0 0.0 1 0\n", "not an edge or sample"),
])
def test_garbled_dump_fails(tmp_path, text, message):
    path = tmp_path / "latch.txt"
    path.write_text(text)
    with pytest.raises(latch.LatchError, match=message):
        latch.read(path)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(latch.LatchError, match="cannot read"):
        latch.read(tmp_path / "none.txt")


def test_an_edge_without_samples_on_a_side_fails(tmp_path):
    edges, samples = dump(tmp_path, [0, 1, 1, 1], lambda m: 0.0, lambda n: 0.0)
    with pytest.raises(latch.LatchError, match="no sample"):
        latch.margins(edges, samples)


def test_walls_under_jitter():
    # one bit with 100 ps on each side: the 1e-12 wall lies about 7 sigma inside each margin
    early, late = np.array([100.0]), np.array([100.0])
    before, after = latch.walls(early, late, 3.0)
    assert before == pytest.approx(100 - 7.03 * 3, abs=0.2)
    assert after == pytest.approx(before, abs=0.1)
    # a later sample moves both walls
    before, after = latch.walls(np.array([130.0]), np.array([70.0]), 3.0)
    assert before - after == pytest.approx(60, abs=0.2)
    assert latch.walls(np.array([10.0]), np.array([100.0]), 3.0) == (0.0, 0.0)
    with pytest.raises(latch.LatchError):
        latch.walls(early, late, 0.0)
