import numpy as np
import pytest

from lane import run

VDD = 1.2


SERIAL = list(range(8))

# the orders that the lane once accepted, the first being the circuit's own before des4to8's inputs
# were wired in serial order
SCRAMBLED = [
    [0, 2, 1, 3, 4, 6, 5, 7], [4, 6, 5, 7, 0, 2, 1, 3], [1, 3, 0, 2, 5, 7, 4, 6], [5, 7, 4, 6, 1, 3, 0, 2],
    [2, 0, 3, 1, 6, 4, 7, 5], [6, 4, 7, 5, 2, 0, 3, 1], [3, 1, 2, 0, 7, 5, 6, 4], [7, 5, 6, 4, 3, 1, 2, 0],
]


def words_in_order(order, count=40, offset=17):
    """Words as the far die's registers would hold them, serial place p of each word in register order[p]."""
    stream = np.resize(np.roll(run.PERIOD, -offset), 8 * count)
    words = np.zeros((count, 8), dtype=np.int8)
    for place, register in enumerate(order):
        words[:, register] = stream[place::8]
    return words


@pytest.mark.parametrize("offset", [0, 1, 2, 4, 7, 17, 126])
def test_serial_order_at_any_start(offset):
    assert run.compare_words(words_in_order(SERIAL, offset=offset), 0) == (0, 320)


@pytest.mark.parametrize("order", SCRAMBLED)
def test_every_other_order_fails(order):
    errors, bits = run.compare_words(words_in_order(order), 0)
    assert bits == 320
    assert errors >= 40


def test_bits_1_and_2_exchanged_fail():
    words = words_in_order(SERIAL)[:, [0, 2, 1, 3, 4, 5, 6, 7]]
    assert run.compare_words(words, 0)[0] >= 20


def test_halves_exchanged_fail():
    words = words_in_order(SERIAL)[:, [4, 5, 6, 7, 0, 1, 2, 3]]
    assert run.compare_words(words, 0)[0] >= 40


def test_flipped_and_undecided_bits_count():
    words = words_in_order(SERIAL)
    words[5, 2] ^= 1
    words[20, 7] ^= 1
    assert run.compare_words(words, 1)[0] == 3


def clock_and_registers(words, period=3.2e-9, first=10e-9, step=10e-12):
    time = np.arange(0, first + (len(words) + 1) * period, step)
    clock = np.where(((time - first) % period) < period / 2, VDD, 0.0)
    clock[time < first] = 0.0
    columns = {"v(fck312)": clock}
    index = np.clip(((time - first - 0.3e-9) // period).astype(int), -1, len(words) - 1)
    for register in range(8):
        value = np.where(index >= 0, words[np.maximum(index, 0), register], 0)
        columns[f"v(q{register})"] = VDD * value.astype(float)
    return time, columns


def test_registers_are_read_before_each_edge():
    words = words_in_order(SERIAL, count=run.WORDS_COMPARED + 4)
    time, columns = clock_and_registers(words)
    read, undecided = run.received_words(time, columns, VDD, 11e-9)
    assert undecided == 0
    assert np.array_equal(read, words[:run.WORDS_COMPARED])


def test_mid_level_register_is_undecided():
    words = words_in_order(SERIAL, count=run.WORDS_COMPARED + 4)
    time, columns = clock_and_registers(words)
    columns["v(q4)"] = np.full(time.size, VDD / 2)
    assert run.received_words(time, columns, VDD, 11e-9)[1] == run.WORDS_COMPARED


def test_too_few_word_clock_edges_fail():
    words = words_in_order(SERIAL, count=10)
    time, columns = clock_and_registers(words)
    with pytest.raises(ValueError):
        run.received_words(time, columns, VDD, 11e-9)


@pytest.mark.parametrize("late, fails", [(0.0, False), (0.5e-9, False), (-0.5e-9, False), (1.0e-9, True), (-1.2e-9, True)])
def test_word_clock_must_match_the_sources(late, fails):
    time = np.arange(0, 80e-9, 10e-12)
    first = run.T_FIRST_WORD_EDGE + late
    clock = np.where((time >= first) & (((time - first) % run.WORD) < run.WORD / 2), VDD, 0.0)
    clock[time < run.T_RELEASE] = 0.0
    if fails:
        with pytest.raises(ValueError):
            run.check_word_clock(time, clock, VDD)
    else:
        run.check_word_clock(time, clock, VDD)


def line(late_clock, flip=()):
    ui, step = run.UI, 2e-12
    bits = np.resize(run.PERIOD, 300).copy()
    bits[list(flip)] ^= 1
    time = np.arange(0, 1e-9 + 300 * ui, step)
    index = np.clip(((time - 1e-9) // ui).astype(int), 0, 299)
    data = np.where(bits[index] == 1, 0.3, -0.3)
    clock = np.where(((time - 1e-9 - ui / 2 - late_clock) % (2 * ui)) < ui, 0.3, -0.3)
    return time, data, clock


@pytest.mark.parametrize("late", [25e-12, -70e-12])
def test_clock_offset_at_the_tx_pad(late):
    time, data, clock = line(late)
    assert run.clock_offset_ps(time, data, clock, 5e-9, 110e-9) == pytest.approx(late * 1e12, abs=3)


def test_tx_pad_errors_counts_wrong_bits():
    time, data, _ = line(0.0)
    assert run.tx_pad_errors(time, data, 5e-9, 110e-9) == 0
    time, data, _ = line(0.0, flip=(60, 61, 200))
    assert run.tx_pad_errors(time, data, 5e-9, 110e-9) == 3


def write_supplies(folder, currents):
    time = np.linspace(0, run.IDLE_STOP, 801)
    ripple = np.sin(2 * np.pi * time / (2 * run.UI))
    lines = ["time " + " ".join(run.SUPPLIES)]
    for n, at in enumerate(time):
        lines.append(f"{at:.6e} " + " ".join(f"{amperes + 1e-4 * ripple[n]:.6e}" for amperes in currents))
    (folder / "lane_analog.txt").write_text("\n".join(lines) + "\n")


def test_idle_power_adds_the_four_supplies(tmp_path):
    write_supplies(tmp_path, [100e-6, 200e-6, 300e-6, 50e-6])
    figures = run.idle_power(tmp_path, 1.26)
    assert figures["power_mw"] == pytest.approx(1.26 * 0.65, rel=1e-3)
    assert figures["power_txc_mw"] == pytest.approx(1.26 * 0.2, rel=1e-3)
    assert figures["power_rxc_mw"] < figures["power_rx_mw"]


def test_idle_power_needs_every_supply(tmp_path):
    write_supplies(tmp_path, [100e-6, 200e-6, 300e-6, 50e-6])
    text = (tmp_path / "lane_analog.txt").read_text().replace("irxc", "iother")
    (tmp_path / "lane_analog.txt").write_text(text)
    with pytest.raises(ValueError):
        run.idle_power(tmp_path, 1.26)


def test_logic_codes_of_lane_3():
    found = {"deskew_code": 11.0, "offset_code_3": -7.0, "offset_code_2": 4.0}
    assert run.logic_codes(found) == (11, -7)
    assert run.logic_codes(found, lane=2) == (11, 4)


@pytest.mark.parametrize("found", [{"deskew_code": 3.0}, {"offset_code_3": 1.0}, {}])
def test_missing_logic_code_fails(found):
    with pytest.raises(ValueError):
        run.logic_codes(found)


@pytest.mark.parametrize("found", [{"deskew_code": 16.0, "offset_code_3": 0.0},
                                   {"deskew_code": 2.5, "offset_code_3": 0.0},
                                   {"deskew_code": 2.0, "offset_code_3": -32.0}])
def test_logic_code_out_of_range_fails(found):
    with pytest.raises(ValueError):
        run.logic_codes(found)


def test_error_pct_known_answers():
    assert run.error_pct(330.0, 300.0) == pytest.approx(10.0)
    assert run.error_pct(270.0, 300.0) == pytest.approx(10.0)
    assert run.error_pct(0.3, 0.6) == pytest.approx(50.0)
    assert run.error_pct(1.2, 0.6) == pytest.approx(100.0)


def test_error_pct_is_taken_against_the_transistors():
    assert run.error_pct(200.0, 100.0) == pytest.approx(100.0)
    assert run.error_pct(100.0, 200.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model, transistor", [(300.0, 0.0), (300.0, -20.0), (float("nan"), 300.0), (300.0, float("nan"))])
def test_error_pct_without_an_open_transistor_eye_fails(model, transistor):
    with pytest.raises(ValueError):
        run.error_pct(model, transistor)


def test_model_eye_measured_as_the_transistor_eye():
    per_ui = 32
    bits = np.resize(run.PERIOD, 3 * run.PERIOD.size)
    volts = np.repeat(0.2 * (2.0 * bits - 1.0), per_ui)
    time = (np.arange(volts.size) + 0.5) * run.UI / per_ui
    figures = run.compare_model({"eye_height_mv": 200.0, "eye_width_ui": 1.0}, time, volts)
    assert figures["model_eye_height_mv"] == pytest.approx(400.0, rel=1e-6)
    assert figures["model_height_err_pct"] == pytest.approx(100.0, rel=1e-6)
    assert figures["model_width_err_pct"] < 1.0


def test_model_eye_of_another_pattern_fails():
    per_ui = 32
    bits = np.resize([1, 1, 1, 1], 3 * run.PERIOD.size)
    volts = np.repeat(0.2 * (2.0 * bits - 1.0), per_ui)
    time = (np.arange(volts.size) + 0.5) * run.UI / per_ui
    with pytest.raises(ValueError):
        run.compare_model({"eye_height_mv": 200.0, "eye_width_ui": 1.0}, time, volts)
