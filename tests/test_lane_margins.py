import numpy as np
import pytest

from lane import margins, run
import stepped

VDD = 1.2
HALF = VDD / 2
STEP = 5e-12
EDGE = 20e-12
STOP = run.T_STOP
TIME = np.arange(0, STOP + STEP / 2, STEP)


def steps(at, values, first, time=TIME):
    return stepped.steps(time, at, values, first, EDGE)


def square(first_rise, period, low, high, time=TIME):
    at = first_rise + period / 2 * np.arange(int((time[-1] - first_rise) / (period / 2)) + 1)
    return steps(at, [high, low] * (at.size // 2 + 1), low, time)


def toggling(at, low, high):
    return steps(at, [high, low] * (len(at) // 2 + 1), low)


def grid(first, period, count=200):
    return first + period * np.arange(count)


# rank 2: clock rises every 800 ps, rank-1 outputs toggle an offset after each rise

def rank2_signals(offset_a, offset_b, early=60e-12):
    clock = square(0.4e-9, 0.8e-9, -0.3, 0.3)
    changes_a = grid(0.4e-9 + offset_a, 0.8e-9, 155)
    changes_a[60] -= early
    changes_b = grid(0.4e-9 + offset_b, 0.8e-9, 155)
    data = {"r1a": toggling(changes_a, -0.3, 0.3), "r1b": toggling(changes_b, -0.3, 0.3)}
    return data, clock


@pytest.mark.parametrize("offset_a, offset_b", [(300e-12, 500e-12), (500e-12, 300e-12)])
def test_rank2_known_margins_in_both_orders(offset_a, offset_b):
    data, clock = rank2_signals(offset_a, offset_b)
    setup, hold = margins.rank2(TIME, data, clock, 20e-9, 120e-9)
    assert hold * 1e12 == pytest.approx(min(offset_a - 60e-12, offset_b) * 1e12, abs=1)
    assert setup * 1e12 == pytest.approx(800 - max(offset_a, offset_b) * 1e12, abs=1)


def test_rank2_without_clock_fails():
    data, _ = rank2_signals(300e-12, 500e-12)
    with pytest.raises(margins.MarginError):
        margins.rank2(TIME, data, np.full_like(TIME, -0.3), 20e-9, 120e-9)


def test_rank2_quiet_output_fails():
    data, clock = rank2_signals(300e-12, 500e-12)
    data["r1b"] = np.full_like(TIME, 0.3)
    with pytest.raises(margins.MarginError, match="r1b"):
        margins.rank2(TIME, data, clock, 20e-9, 120e-9)


# rank 1: ser8to4 outputs move 400 ps after each word-clock edge, rank 1 samples 600 ps after it

def shown_halves(words, first_edge=run.T_FIRST_WORD_EDGE, word=run.WORD):
    """(time of the word-clock edge, the four bits shown after it) for every edge after the first rise."""
    shown = []
    for n in range(len(words) - 1):
        rise = first_edge + n * word
        shown.append((rise + word / 2, words[n, :4]))
        shown.append((rise + word, words[n, 4:]))
    return shown


def rank1_signals(late=0.0, early=0.0, stuck=False):
    words = run.tx_word_bits(run.WORDS_SENT)
    word_clock = square(run.T_FIRST_WORD_EDGE, run.WORD, 0.0, VDD)
    clock = square(run.T_FIRST_WORD_EDGE + 0.6e-9, run.WORD / 2, -0.3, 0.3)
    shown = shown_halves(words)
    outputs = []
    for k in range(4):
        at = np.array([t + 0.4e-9 for t, _ in shown])
        if k == 1:
            # the first change of O1 in the window comes late
            index = next(i for i, (t, bits) in enumerate(shown) if t > 40e-9 and bits[1] != shown[i - 1][1][1])
            at[index] += late
        if k == 2:
            index = next(i for i, (t, bits) in enumerate(shown) if t > 60e-9 and bits[2] != shown[i - 1][1][2])
            at[index] -= early
        levels = [0.3 if bits[k] else -0.3 for _, bits in shown]
        if stuck and k == 3:
            levels = [level for t, level in zip(at, levels) if t < 50e-9]
            at = at[:len(levels)]
        outputs.append(steps(at, levels, -0.3))
    return outputs, word_clock, clock, words


@pytest.mark.parametrize("late, early", [(100e-12, 50e-12), (30e-12, 200e-12)])
def test_rank1_known_margins(late, early):
    outputs, word_clock, clock, words = rank1_signals(late, early)
    setup, hold = margins.rank1(TIME, outputs, word_clock, clock, HALF, words, run.T_FIRST_WORD_EDGE, run.WORD,
                                20e-9, 120e-9)
    assert setup * 1e12 == pytest.approx(200 - late * 1e12, abs=1)
    assert hold * 1e12 == pytest.approx(1400 - early * 1e12, abs=1)


def test_rank1_output_that_stops_fails():
    outputs, word_clock, clock, words = rank1_signals(stuck=True)
    with pytest.raises(margins.MarginError, match="O3"):
        margins.rank1(TIME, outputs, word_clock, clock, HALF, words, run.T_FIRST_WORD_EDGE, run.WORD, 20e-9, 120e-9)


def test_rank1_words_one_late_fail():
    outputs, word_clock, clock, words = rank1_signals()
    with pytest.raises(margins.MarginError):
        margins.rank1(TIME, outputs, word_clock, clock, HALF, words, run.T_FIRST_WORD_EDGE + run.WORD, run.WORD,
                      20e-9, 120e-9)


# second-stage demux12: clock crossings every 800 ps, data crossing an offset before each

def demux_signals(offset, late=0.0, late_index=50):
    clock = square(10.4e-9, 1.6e-9, -0.3, 0.3)
    changes = grid(10.4e-9, 0.8e-9, 150) - offset
    changes[late_index] += late
    return toggling(changes, -0.3, 0.3), clock


@pytest.mark.parametrize("even_offset, odd_offset", [(250e-12, 600e-12), (600e-12, 250e-12)])
def test_demux_cells_known_margins_in_both_orders(even_offset, odd_offset):
    even, clock_even = demux_signals(even_offset, late=150e-12)
    odd, clock_odd = demux_signals(odd_offset)
    setup_e, hold_e = margins.demux_cell(TIME, even, clock_even, 20e-9, 120e-9)
    setup_o, hold_o = margins.demux_cell(TIME, odd, clock_odd, 20e-9, 120e-9)
    assert setup_e * 1e12 == pytest.approx(even_offset * 1e12 - 150, abs=1)
    assert hold_e * 1e12 == pytest.approx(800 - even_offset * 1e12, abs=1)
    assert setup_o * 1e12 == pytest.approx(odd_offset * 1e12, abs=1)
    assert hold_o * 1e12 == pytest.approx(800 - odd_offset * 1e12, abs=1)


def test_demux_crossing_just_after_an_edge_is_a_violation():
    data, clock = demux_signals(250e-12, late=270e-12)
    setup, hold = margins.demux_cell(TIME, data, clock, 20e-9, 120e-9)
    assert setup * 1e12 == pytest.approx(-20, abs=1)
    assert hold * 1e12 == pytest.approx(20, abs=1)


def test_demux_clock_that_stops_fails():
    data, clock = demux_signals(250e-12)
    clock[TIME > 60e-9] = 0.3
    with pytest.raises(margins.MarginError, match="stops"):
        margins.demux_cell(TIME, data, clock, 20e-9, 120e-9)


def test_demux_quiet_data_fails():
    _, clock = demux_signals(250e-12)
    with pytest.raises(margins.MarginError, match="no crossings"):
        margins.demux_cell(TIME, np.full_like(TIME, 0.3), clock, 20e-9, 120e-9)


# des4to8: latch pins against the rise, the fall or both edges of their clock

@pytest.mark.parametrize("edge, setup, hold", [("rise", 300, 1300), ("fall", 1100, 500), ("cross", 300, 500)])
def test_latch_pins_take_the_named_edge(edge, setup, hold):
    clock = square(10e-9, 1.6e-9, 0.0, VDD)
    data = toggling(grid(10e-9, 1.6e-9, 100) - 300e-12, 0.0, VDD)
    found = margins.latch_pins(TIME, {"s2b": data}, clock, edge, HALF, 20e-9, 120e-9)
    assert found[0] * 1e12 == pytest.approx(setup, abs=1)
    assert found[1] * 1e12 == pytest.approx(hold, abs=1)


def test_latch_pins_worst_signal_counts_in_both_orders():
    clock = square(10e-9, 3.2e-9, 0.0, VDD)
    early = toggling(grid(10e-9, 1.6e-9, 100) - 500e-12, 0.0, VDD)
    late = toggling(grid(10e-9, 1.6e-9, 100) - 200e-12, 0.0, VDD)
    for signals in ({"r3": early, "r2": late}, {"r3": late, "r2": early}):
        setup, hold = margins.latch_pins(TIME, signals, clock, "cross", HALF, 20e-9, 120e-9)
        assert setup * 1e12 == pytest.approx(200, abs=1)
        assert hold * 1e12 == pytest.approx(1100, abs=1)


# des4to8: its inputs against the sampling windows, from the word clock edge to the later phase

def word_clock_and_phases(high_after=150e-12, low_after=140e-12):
    clock = square(10e-9, 3.2e-9, 0.0, VDD)
    high = square(10e-9 + high_after, 3.2e-9, 0.0, VDD)
    low = square(10e-9 + low_after, 3.2e-9, VDD, 0.0)
    return clock, (high, low)


def test_sampling_windows_run_from_the_edge_to_the_later_phase():
    clock, phases = word_clock_and_phases()
    opens, closes = margins.sampling_windows(TIME, clock, phases, HALF)
    cycles = (opens - 10e-9) / 1.6e-9
    assert np.allclose(cycles, np.round(cycles), atol=1e-3)
    assert np.allclose((closes - opens) * 1e12, 150, atol=0.5)


def test_sampling_windows_open_at_a_phase_that_leads_the_edge():
    clock, phases = word_clock_and_phases(high_after=-100e-12, low_after=50e-12)
    opens, closes = margins.sampling_windows(TIME, clock, phases, HALF)
    cycles = (opens - 9.9e-9) / 1.6e-9
    assert np.allclose(cycles, np.round(cycles), atol=1e-3)
    assert np.allclose((closes - opens) * 1e12, 150, atol=0.5)


@pytest.mark.parametrize("lead, setup, hold", [(300e-12, 300, 1150), (-200e-12, 1400, 50), (-100e-12, -100, -50)])
def test_window_pins_known_margins(lead, setup, hold):
    clock, phases = word_clock_and_phases()
    opens, closes = margins.sampling_windows(TIME, clock, phases, HALF)
    data = toggling(grid(10e-9, 1.6e-9, 100) - lead, 0.0, VDD)
    found = margins.window_pins(TIME, {"a3": data}, opens, closes, HALF, 20e-9, 120e-9)
    assert found["a3"][0] * 1e12 == pytest.approx(setup, abs=1)
    assert found["a3"][1] * 1e12 == pytest.approx(hold, abs=1)


def test_window_pins_keep_each_pin_in_both_orders():
    clock, phases = word_clock_and_phases()
    opens, closes = margins.sampling_windows(TIME, clock, phases, HALF)
    early = toggling(grid(10e-9, 1.6e-9, 100) - 500e-12, 0.0, VDD)
    late = toggling(grid(10e-9, 1.6e-9, 100) - 200e-12, 0.0, VDD)
    for signals in ({"a0": early, "a1": late}, {"a1": late, "a0": early}):
        found = margins.window_pins(TIME, signals, opens, closes, HALF, 20e-9, 120e-9)
        assert found["a0"][0] * 1e12 == pytest.approx(500, abs=1)
        assert found["a1"][0] * 1e12 == pytest.approx(200, abs=1)
        assert found["a0"][1] * 1e12 == pytest.approx(950, abs=1)
        assert found["a1"][1] * 1e12 == pytest.approx(1250, abs=1)


def test_sampling_windows_with_a_stopped_phase_fail():
    clock, (high, _) = word_clock_and_phases()
    with pytest.raises(margins.MarginError, match="phase 1"):
        margins.sampling_windows(TIME, clock, (high, np.zeros_like(TIME)), HALF)


def test_sampling_windows_with_a_glitching_phase_fail():
    clock, (high, low) = word_clock_and_phases()
    glitch = (TIME > 50.05e-9) & (TIME < 50.08e-9)
    low = np.where(glitch, VDD - low, low)
    with pytest.raises(margins.MarginError, match="crosses"):
        margins.sampling_windows(TIME, clock, (high, low), HALF)


def test_sampling_windows_without_a_word_clock_fail():
    _, phases = word_clock_and_phases()
    with pytest.raises(margins.MarginError):
        margins.sampling_windows(TIME, np.zeros_like(TIME), phases, HALF)


def test_sampling_windows_with_a_garbled_value_fail():
    clock, (high, low) = word_clock_and_phases()
    high = high.copy()
    high[9000] = np.nan
    with pytest.raises(margins.MarginError):
        margins.sampling_windows(TIME, clock, (high, low), HALF)


def test_window_pins_quiet_input_fails():
    clock, phases = word_clock_and_phases()
    opens, closes = margins.sampling_windows(TIME, clock, phases, HALF)
    with pytest.raises(margins.MarginError, match="a2"):
        margins.window_pins(TIME, {"a2": np.zeros_like(TIME)}, opens, closes, HALF, 20e-9, 120e-9)


def serial_words(count=32, offset=0, order=range(8)):
    stream = np.resize(np.roll(run.PERIOD, -offset), 8 * count)
    words = np.zeros((count, 8), dtype=np.int8)
    for place, register in enumerate(order):
        words[:, register] = stream[place::8]
    return words


@pytest.mark.parametrize("offset", [0, 1, 3, 4, 50])
def test_serial_words_at_any_start(offset):
    assert margins.order_errors(serial_words(offset=offset)) == (0, 8 * 32 - 7)


def test_flipped_bit_counts_three_times():
    words = serial_words()
    words[10, 3] ^= 1
    assert margins.order_errors(words)[0] == 3


@pytest.mark.parametrize("order", [[0, 2, 1, 3, 4, 6, 5, 7], [0, 2, 1, 3, 4, 5, 6, 7], [4, 5, 6, 7, 0, 1, 2, 3],
                                   [7, 6, 5, 4, 3, 2, 1, 0]])
def test_words_out_of_serial_order_fail(order):
    assert margins.order_errors(serial_words(order=order))[0] >= 20


def test_too_few_words_fail():
    with pytest.raises(margins.MarginError):
        margins.order_errors(serial_words(count=1))
    with pytest.raises(margins.MarginError):
        margins.order_errors(serial_words()[:, :7])


# the whole measurement on a table as benches/lane.sp writes it

def lane_table(path, order=range(8), word_setup=600e-12):
    data, clock = rank2_signals(300e-12, 500e-12)
    columns = {"r1a": data["r1a"], "r1b": data["r1b"], "ck_rank2": clock}
    outputs, word_clock, clock, words = rank1_signals(100e-12, 50e-12)
    columns |= {f"o{k}": outputs[k] for k in range(4)}
    columns |= {"ck_rank1": clock, "ck_near": word_clock}
    columns["qe"], columns["ck_demux2a"] = demux_signals(250e-12, late=150e-12)
    columns["qo"], columns["ck_demux2b"] = demux_signals(600e-12)

    columns["ck_retime"] = square(10e-9, 1.6e-9, 0.0, VDD)
    columns["pin_s0"] = toggling(grid(10e-9, 1.6e-9, 100) - 400e-12, 0.0, VDD)
    columns["pin_s1"] = toggling(grid(10.8e-9, 1.6e-9, 100) - 800e-12, 0.0, VDD)
    columns["pin_s2"] = toggling(grid(10e-9, 1.6e-9, 100) - 450e-12, 0.0, VDD)
    columns["pin_s3"] = toggling(grid(10.8e-9, 1.6e-9, 100) - 700e-12, 0.0, VDD)
    columns["ck_des"] = square(10.2e-9, 3.2e-9, 0.0, VDD)
    columns["ck_des_low"] = square(10.5e-9, 3.2e-9, VDD, 0.0)
    for pin, lead in enumerate((400e-12, 450e-12, 420e-12, 380e-12)):
        columns[f"pin_a{pin}"] = toggling(grid(10.2e-9, 1.6e-9, 100) - lead, 0.0, VDD)
    columns["ck_far"] = square(10.4e-9, 3.2e-9, 0.0, VDD)
    rises = grid(10.4e-9, 3.2e-9, 40)
    stream = np.resize(np.roll(run.PERIOD, -17), 8 * rises.size)
    for place, register in enumerate(order):
        bits = stream[place::8]
        columns[f"pin_q{register}"] = steps(rises - word_setup, VDD * bits, VDD * bits[0])

    names = list(margins.COLUMNS)
    table = np.column_stack([TIME] + [columns[name] for name in names])
    lines = ["time " + " ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def measure(path):
    return margins.measure(path, VDD, run.tx_word_bits(run.WORDS_SENT), run.T_FIRST_WORD_EDGE, run.WORD,
                           run.T_COMPARE, run.WORDS_COMPARED)


def test_lane_table_known_figures(tmp_path):
    lane_table(tmp_path / "lane_margins.txt")
    figures = measure(tmp_path / "lane_margins.txt")
    expected = {
        "rank2_setup_ps": 300, "rank2_hold_ps": 240,
        "rank1_setup_ps": 100, "rank1_hold_ps": 1350,
        "demux2_setup_e_ps": 100, "demux2_hold_e_ps": 550, "demux2_setup_o_ps": 600, "demux2_hold_o_ps": 200,
        "demux2_setup_ps": 100, "demux2_hold_ps": 200,
        "des4to8_setup_retime_ps": 400, "des4to8_hold_retime_ps": 800,
        "des4to8_setup_a0_ps": 400, "des4to8_hold_a0_ps": 900, "des4to8_setup_a1_ps": 450, "des4to8_hold_a1_ps": 850,
        "des4to8_setup_a2_ps": 420, "des4to8_hold_a2_ps": 880, "des4to8_setup_a3_ps": 380, "des4to8_hold_a3_ps": 920,
        "des4to8_setup_des_ps": 380, "des4to8_hold_des_ps": 850,
        "des4to8_setup_word_ps": 600, "des4to8_hold_word_ps": 2600,
        "des4to8_setup_ps": 380, "des4to8_hold_ps": 800,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1), name
    assert figures["des4to8_order_errors"] == 0
    assert figures["des4to8_checked_bits"] == 8 * run.WORDS_COMPARED - 7


def test_lane_table_with_bits_1_and_2_exchanged_fails(tmp_path):
    lane_table(tmp_path / "lane_margins.txt", order=[0, 2, 1, 3, 4, 6, 5, 7])
    assert measure(tmp_path / "lane_margins.txt")["des4to8_order_errors"] >= 20


def test_lane_table_without_a_column_fails(tmp_path):
    path = tmp_path / "lane_margins.txt"
    lane_table(path)
    lines = path.read_text().split("\n")
    lines[0] = lines[0].replace("ck_des", "ck_xyz")
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="ck_des"):
        measure(path)


def test_garbled_lane_table_fails(tmp_path):
    path = tmp_path / "lane_margins.txt"
    lane_table(path)
    lines = path.read_text().split("\n")
    lines[4000] = lines[4000].replace("e", "x", 3)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        measure(path)


def test_missing_lane_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure(tmp_path / "lane_margins.txt")


def test_short_lane_table_fails(tmp_path):
    path = tmp_path / "lane_margins.txt"
    lane_table(path)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:12000]))
    with pytest.raises(ValueError):
        measure(path)
