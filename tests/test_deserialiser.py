import numpy as np
import pytest

from lane import deserialiser, margins, prbs
import stepped

VDD = 1.2
UI = 800e-12
WORD = 8 * UI
START = 20e-9
STEP = 5e-12
EDGE = 20e-12
TIME = np.arange(0, 110e-9 + STEP / 2, STEP)
STREAM = prbs.prbs7(127)


def steps(at, values, first, time=TIME):
    return stepped.steps(time, at, values, first, EDGE)


def grid(first, period, stop=TIME[-1]):
    return first + period * np.arange(int((stop - first) / period) + 1)


def square(first_rise, period, low, high):
    at = grid(first_rise, period / 2)
    return steps(at, [high, low] * (at.size // 2 + 1), low)


def toggling(at, low=0.0, high=VDD):
    return steps(at, [high, low] * (len(at) // 2 + 1), low)


# Word clock rises at 10.4 ns + k 6.4 ns, so des4to8 samples every 3.2 ns, one phase crossing 60 ps
# before each edge and the other 150 ps after it. CK625r_a rises at 10 ns + k 3.2 ns and the first demux12's clock crosses at
# 10.4 ns + k 0.8 ns. Each input changes a set lead before the edge that closes it.
FIRST_RISE = 10.4e-9
RISES = grid(FIRST_RISE, WORD)


def columns(des_leads=(400e-12, 450e-12, 420e-12, 380e-12), low_lead=450e-12, high_lead=700e-12,
            word_leads=None, order=range(8), flipped=None):
    found = {"supply": np.full_like(TIME, VDD)}
    found["ck_first"] = square(FIRST_RISE, 2 * UI, -0.3, 0.3)
    found["data_first"] = toggling(grid(FIRST_RISE - 300e-12, UI), -0.3, 0.3)

    found["ck_retime"] = square(10e-9, 4 * UI, 0.0, VDD)
    found["retime_des_current"] = np.full_like(TIME, 100e-6)
    found["pin_s0"] = toggling(grid(10e-9, 4 * UI) - low_lead)
    found["pin_s2"] = toggling(grid(10e-9, 4 * UI) - low_lead - 100e-12)
    found["pin_s1"] = toggling(grid(10e-9 + 2 * UI, 4 * UI) - high_lead)
    found["pin_s3"] = toggling(grid(10e-9 + 2 * UI, 4 * UI) - high_lead - 100e-12)

    found["ck_far"] = square(FIRST_RISE, WORD, 0.0, VDD)
    found["ck_des"] = square(FIRST_RISE + 150e-12, WORD, 0.0, VDD)
    found["ck_des_low"] = square(FIRST_RISE - 60e-12, WORD, VDD, 0.0)
    for pin, lead in enumerate(des_leads):
        found[f"pin_a{pin}"] = toggling(grid(FIRST_RISE, WORD / 2) - lead)

    word_leads = word_leads or [600e-12] * 8
    stream = np.resize(np.roll(STREAM, -17), 8 * RISES.size)
    for place, register in enumerate(order):
        bits = stream[place::8].copy()
        found[f"pin_q{register}"] = steps(RISES - word_leads[register], VDD * bits, VDD * bits[0])
        if flipped == register:
            bits[8] ^= 1
        found[f"reg_q{register}"] = steps(RISES + 200e-12, VDD * bits, VDD * bits[0])
    return found


def write(path, found, names=deserialiser.COLUMNS):
    table = np.column_stack([TIME] + [found[name] for name in deserialiser.COLUMNS])
    lines = ["time " + " ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path, ui=UI):
    return deserialiser.measure(path, ui, START)


@pytest.mark.parametrize("des_leads", [(400e-12, 450e-12, 420e-12, 380e-12), (380e-12, 420e-12, 450e-12, 400e-12)])
@pytest.mark.parametrize("low_lead, high_lead", [(450e-12, 700e-12), (700e-12, 450e-12)])
@pytest.mark.parametrize("word_leads", [[600e-12] * 7 + [900e-12], [900e-12] + [600e-12] * 7])
def test_known_figures_in_both_orders(tmp_path, des_leads, low_lead, high_lead, word_leads):
    figures = measure(write(tmp_path / "des4to8_half.txt", columns(des_leads, low_lead, high_lead, word_leads)))
    expected = {
        "first_setup_ps": 300, "first_hold_ps": 500,
        "retime_setup_ps": 450, "retime_hold_ps": 3200 - 800, "retime_des_ua": 100,
        "des4to8_setup_ps": 380 - 60, "des4to8_hold_ps": 3200 - 450 - 150,
        "word_setup_ps": 600, "word_hold_ps": 6400 - 900,
    }
    for pin, lead in enumerate(des_leads):
        expected[f"des4to8_setup_a{pin}_ps"] = lead * 1e12 - 60
        expected[f"des4to8_hold_a{pin}_ps"] = 3200 - lead * 1e12 - 150
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1), name
    assert figures["word_errors"] == 0
    assert figures["checked_bits"] == 8 * 14 - 7
    assert figures["fewest_changes"] >= 20


def test_input_inside_the_window_is_negative_on_both_sides(tmp_path):
    figures = measure(write(tmp_path / "des4to8_half.txt", columns(des_leads=(400e-12, 450e-12, 420e-12, -50e-12))))
    assert figures["des4to8_setup_a3_ps"] == pytest.approx(-110, abs=1)
    assert figures["des4to8_hold_a3_ps"] == pytest.approx(-100, abs=1)
    assert figures["des4to8_setup_ps"] == pytest.approx(-110, abs=1)
    assert figures["des4to8_hold_ps"] == pytest.approx(-100, abs=1)


def test_flipped_register_bit_counts_three_times(tmp_path):
    assert measure(write(tmp_path / "des4to8_half.txt", columns(flipped=7)))["word_errors"] == 3


@pytest.mark.parametrize("order", [[0, 2, 1, 3, 4, 6, 5, 7], [4, 5, 6, 7, 0, 1, 2, 3], [7, 6, 5, 4, 3, 2, 1, 0]])
def test_register_out_of_serial_order_fails(tmp_path, order):
    assert measure(write(tmp_path / "des4to8_half.txt", columns(order=order)))["word_errors"] >= 20


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "des4to8_half.txt", columns())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert deserialiser.main(["des4to8_half.txt", "--ui", "800e-12", "--start", "20e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["des4to8_setup_a3_ps"]) == pytest.approx(320, abs=1)
    assert printed["word_errors"] == "0"
    assert printed["checked_bits"] == "105"


# inputs that must fail

def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert deserialiser.main(["des4to8_half.txt", "--ui", "800e-12", "--start", "20e-9"]) != 0
    with pytest.raises(FileNotFoundError):
        measure(tmp_path / "des4to8_half.txt")


def test_missing_column_fails(tmp_path, monkeypatch):
    names = [name.replace("ck_des_low", "ck_xyz") for name in deserialiser.COLUMNS]
    write(tmp_path / "des4to8_half.txt", columns(), names)
    with pytest.raises(ValueError, match="ck_des_low"):
        measure(tmp_path / "des4to8_half.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert deserialiser.main(["des4to8_half.txt", "--ui", "800e-12", "--start", "20e-9"]) != 0


@pytest.mark.parametrize("garble", ["x", "nan"])
def test_garbled_value_fails(tmp_path, garble):
    path = write(tmp_path / "des4to8_half.txt", columns())
    lines = path.read_text().split("\n")
    row = lines[9000].split()
    row[deserialiser.COLUMNS.index("reg_q7") + 1] = garble
    lines[9000] = " ".join(row)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        measure(path)


def test_short_table_fails(tmp_path):
    path = write(tmp_path / "des4to8_half.txt", columns())
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:14000]))
    with pytest.raises(margins.MarginError):
        measure(path)


def test_too_few_bits_fail(tmp_path):
    path = write(tmp_path / "des4to8_half.txt", columns())
    with pytest.raises(margins.MarginError, match="bits"):
        deserialiser.measure(path, UI, 40e-9)


def test_other_rate_fails(tmp_path):
    path = write(tmp_path / "des4to8_half.txt", columns())
    with pytest.raises(margins.MarginError, match="one word"):
        measure(path, ui=400e-12)


def test_quiet_input_fails(tmp_path):
    found = columns()
    found["pin_a3"] = np.zeros_like(TIME)
    with pytest.raises(margins.MarginError, match="a3"):
        measure(write(tmp_path / "des4to8_half.txt", found))


def test_rarely_changing_input_fails(tmp_path):
    found = columns()
    found["pin_s3"] = toggling(grid(30e-9, 10 * WORD) - 700e-12)
    with pytest.raises(margins.MarginError, match="s3 changes"):
        measure(write(tmp_path / "des4to8_half.txt", found))


def test_stopped_word_clock_fails(tmp_path):
    found = columns()
    found["ck_far"] = np.where(TIME > 60e-9, 0.0, found["ck_far"])
    with pytest.raises(margins.MarginError):
        measure(write(tmp_path / "des4to8_half.txt", found))
