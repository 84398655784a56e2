import hashlib
import re
import sys

import numpy as np
import pytest

from lane import margins, prbs, run

VDD = 1.2
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# sha256 of stimulus.spice as lane/run.py wrote it before the half-rate mode, for (vdd, deskew code, options)
FULL_RATE_TEXT = [
    ((1.2, 10), {"offset_code": -7}, "cc7c1fb647b8944e828eba5633fdbab1f958831a18559a3270c3c99429e5c523"),
    ((1.08, 3), {"offset_code": 21}, "2dca2365fe3bae765de85d3eee894ae36e0a705e8846d31e5e4516924aa19d40"),
    ((1.32, 0), {"enable": False, "stop": 4e-9}, "db645d3c56d91a2dd53b902f0fda12b4c03e0a156260338471ea0826427b2068"),
]


@pytest.mark.parametrize("args, options, digest", FULL_RATE_TEXT)
def test_full_rate_stimulus_is_unchanged(tmp_path, args, options, digest):
    run.stimulus(tmp_path, *args, **options)
    assert hashlib.sha256((tmp_path / "stimulus.spice").read_bytes()).hexdigest() == digest


def test_full_rate_is_the_old_timing():
    assert (run.FULL.ui, run.FULL.word, run.FULL.stop, run.FULL.words_sent) == (run.UI, run.WORD, run.T_STOP, run.WORDS_SENT)
    assert (run.FULL.reset, run.FULL.release, run.FULL.first_word_edge, run.FULL.compare) == (
        run.T_RESET, run.T_RELEASE, run.T_FIRST_WORD_EDGE, run.T_COMPARE)
    assert run.FULL.half_mode == 0


# the deck's parameters and clock sources, evaluated as ngspice does

def number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?", text.strip().lower())
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameters(deck, stimulus):
    """Every .param of the deck with stimulus.spice in its place, the last definition of a name winning."""
    text = deck.replace(".include stimulus.spice", stimulus)
    values = {"vdd": VDD}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = number(value)
    return values


def evaluate(expression, values):
    return eval(expression, {}, dict(values))


def source_voltage(deck, name, values, time):
    """The behavioural source's voltage over time, with v(ramp) at 1."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
    expression = line.split("v = ", 1)[1].replace("v(ramp)", "1")
    expression = re.sub(r"\{([^}]*)\}", lambda match: f"({evaluate(match.group(1), values)!r})", expression)
    expression = re.sub(r"\(time > ([^?]+) \? 1 : 0\)", r"where(time > \1, 1, 0)", expression)
    return eval(expression, {"time": time, "tanh": np.tanh, "sin": np.sin, "where": np.where})


def half_rate_files(tmp_path, **options):
    run.stimulus(tmp_path, VDD, 10, offset_code=-5, rate=run.HALF, **options)
    deck = (run.ROOT / "benches/lane.sp").read_text()
    stimulus = (tmp_path / "stimulus.spice").read_text()
    return deck, stimulus, deck_parameters(deck, stimulus)


def rises(time, values):
    index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    return time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def clock_edges(deck, values, stop=20e-9):
    time = np.arange(0, stop, 0.1e-12)
    i = source_voltage(deck, "bip", values, time) - source_voltage(deck, "bin", values, time)
    q = source_voltage(deck, "bqp", values, time) - source_voltage(deck, "bqn", values, time)
    return time, i, q


def test_half_rate_clocks_at_625_mhz_with_q_400_ps_late(tmp_path):
    deck, _, values = half_rate_files(tmp_path)
    time, i, q = clock_edges(deck, values)
    i_rises, q_rises = rises(time, i), rises(time, q)
    assert np.diff(i_rises) == pytest.approx(np.full(i_rises.size - 1, 1.6e-9), abs=0.2e-12)
    assert np.diff(q_rises) == pytest.approx(np.full(q_rises.size - 1, 1.6e-9), abs=0.2e-12)
    assert (q_rises[:5] - i_rises[:5]) * 1e12 == pytest.approx([400] * 5, abs=0.2)
    assert values["half_mode"] == 1


def test_half_rate_clock_edges_stay_at_40_ps(tmp_path):
    deck, _, values = half_rate_files(tmp_path)
    time, i, _ = clock_edges(deck, values)
    swing = i.max()
    low, high = rises(time, i + 0.8 * swing), rises(time, i - 0.8 * swing)
    after = high[np.searchsorted(high, low[:6])]
    assert (after - low[:6]) * 1e12 == pytest.approx([40] * 6, abs=1)


def test_full_rate_deck_keeps_its_clocks_and_half_low(tmp_path):
    run.stimulus(tmp_path, VDD, 10)
    deck = (run.ROOT / "benches/lane.sp").read_text()
    values = deck_parameters(deck, (tmp_path / "stimulus.spice").read_text())
    time, i, q = clock_edges(deck, values, 10e-9)
    i_rises, q_rises = rises(time, i), rises(time, q)
    assert np.diff(i_rises) == pytest.approx(np.full(i_rises.size - 1, 0.8e-9), abs=0.2e-12)
    assert (q_rises[:5] - i_rises[:5]) * 1e12 == pytest.approx([200] * 5, abs=0.2)
    assert values["half_mode"] == 0


@pytest.mark.parametrize("half_mode, volts", [(0, 0.0), (1, VDD)])
def test_half_pin_follows_the_parameter(tmp_path, half_mode, volts):
    run.stimulus(tmp_path, VDD, 10, rate=run.HALF if half_mode else run.FULL)
    deck = (run.ROOT / "benches/lane.sp").read_text()
    values = deck_parameters(deck, (tmp_path / "stimulus.spice").read_text())
    line = next(line for line in deck.splitlines() if line.startswith("vhalf "))
    assert line.split()[1:3] == ["half", "0"]
    assert evaluate(line.split()[3].strip("{}"), values) == pytest.approx(volts)


def pwl_points(stimulus, name):
    line = next(line for line in stimulus.splitlines() if line.startswith(f"{name} "))
    numbers = [float(value) for value in line.split("pwl(time, ", 1)[1].rstrip(")").split(",")]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def level_changes(times, volts):
    """Midpoints of each raised-cosine edge of a smooth_pwl source, and the level after it."""
    middle = (volts.max() + volts.min()) / 2
    at = rises(times, volts - middle)
    falls = rises(times, middle - volts)
    return np.sort(np.concatenate([at, falls]))


def test_half_rate_aggressors_at_800_ps_a_bit(tmp_path):
    _, stimulus, _ = half_rate_files(tmp_path)
    bits = int(run.HALF.stop / 800e-12) + 2
    for name, skip in (("bagg1p", 1000), ("bagg2n", 9000)):
        changes = level_changes(*pwl_points(stimulus, name))
        places = (changes - 300e-12) / 800e-12
        assert places == pytest.approx(np.rint(places), abs=1e-3)
        sent = prbs.prbs15(bits + skip)[skip:]
        assert np.array_equal(np.rint(places).astype(int), np.flatnonzero(np.diff(sent)) + 1)


def test_half_rate_aggressors_swing_half_as_far(tmp_path):
    _, stimulus, _ = half_rate_files(tmp_path)
    full = tmp_path / "full"
    full.mkdir()
    run.stimulus(full, VDD, 10)
    for text, swing in ((stimulus, 0.15), ((full / "stimulus.spice").read_text(), 0.3)):
        for name in ("bagg1p", "bagg2n"):
            _, volts = pwl_points(text, name)
            assert volts.max() == pytest.approx(VDD, abs=1e-4)
            assert volts.max() - volts.min() == pytest.approx(swing, abs=1e-4)


def test_half_rate_words_one_every_6_4_ns(tmp_path):
    _, stimulus, _ = half_rate_files(tmp_path)
    words = run.tx_word_bits(run.HALF.words_sent)
    for k in (0, 5):
        times, volts = pwl_points(stimulus, f"bword{k}")
        changes = level_changes(times, volts)
        places = (changes - run.HALF.first_word_edge) / 6.4e-9 + 0.5
        assert places == pytest.approx(np.rint(places), abs=1e-4)
        assert np.array_equal(np.rint(places).astype(int), np.flatnonzero(np.diff(words[:, k])) + 1)


def test_half_rate_run_length_and_controls(tmp_path):
    _, stimulus, values = half_rate_files(tmp_path)
    assert run.HALF.words_compared >= 16
    assert run.HALF.stop == pytest.approx(run.HALF.compare + (run.HALF.words_compared + 1) * 6.4e-9)
    assert f".tran 2p {run.HALF.stop:.4e} 0 2.0000e-11" in stimulus
    assert values["t_reset"] == pytest.approx(run.HALF.reset, abs=1e-13)
    assert values["t_release"] == pytest.approx(run.HALF.release, abs=1e-13)
    assert run.HALF.reset < run.HALF.release < run.HALF.first_word_edge < run.HALF.compare
    assert "vos5 os5 0 1.2" in stimulus and "vos0 os0 0 1.2" in stimulus and "vos1 os1 0 0" in stimulus
    assert "vds1 ds1 0 1.2" in stimulus and "vds0 ds0 0 0" in stimulus


def test_half_rate_compare_window_opens_as_many_words_in_as_at_full_rate():
    full = (run.T_COMPARE - run.T_FIRST_WORD_EDGE) / run.WORD
    half = (run.HALF.compare - run.HALF.first_word_edge) / run.HALF.word
    assert half == pytest.approx(full, rel=1e-9)
    assert run.HALF.word == pytest.approx(2 * run.WORD)


def word_clock(first, period, stop=160e-9):
    time = np.arange(0, stop, 10e-12)
    clock = np.where((time >= first) & (((time - first) % period) < period / 2), VDD, 0.0)
    return time, clock


@pytest.mark.parametrize("late, period, fails", [(0.0, 6.4e-9, False), (0.5e-9, 6.4e-9, False), (-0.5e-9, 6.4e-9, False),
                                                 (1.0e-9, 6.4e-9, True), (3.2e-9, 6.4e-9, True), (0.0, 3.2e-9, True)])
def test_half_rate_word_clock_against_the_sources(late, period, fails):
    time, clock = word_clock(run.HALF.first_word_edge + late, period)
    clock[time < run.HALF.release] = 0.0
    if fails:
        with pytest.raises(ValueError):
            run.check_word_clock(time, clock, VDD, run.HALF)
    else:
        run.check_word_clock(time, clock, VDD, run.HALF)


# codes

def test_half_rate_codes_come_from_the_half_rate_set():
    found = {"deskew_code": 4.0, "offset_code_3": 2.0, "deskew_code_half": 11.0, "offset_code_half_3": -9.0,
             "offset_code_half_2": 5.0}
    assert run.logic_codes(found, half=True) == (11, -9)
    assert run.logic_codes(found, lane=2, half=True) == (11, 5)
    assert run.logic_codes(found) == (4, 2)


@pytest.mark.parametrize("found", [{"deskew_code": 4.0, "offset_code_3": 2.0, "deskew_code_half": 11.0},
                                   {"deskew_code": 4.0, "offset_code_3": 2.0, "offset_code_half_3": 1.0},
                                   {"deskew_code": 4.0, "offset_code_3": 2.0}])
def test_missing_half_rate_code_fails(found):
    with pytest.raises(ValueError, match="half"):
        run.logic_codes(found, half=True)


@pytest.mark.parametrize("found", [{"deskew_code_half": 16.0, "offset_code_half_3": 0.0},
                                   {"deskew_code_half": -1.0, "offset_code_half_3": 0.0},
                                   {"deskew_code_half": 3.0, "offset_code_half_3": 32.0},
                                   {"deskew_code_half": 3.0, "offset_code_half_3": 1.5}])
def test_half_rate_code_out_of_range_fails(found):
    with pytest.raises(ValueError):
        run.logic_codes(found, half=True)


# retiming margins at half rate

def test_rank2_search_spans_the_half_rate_clock_period(tmp_path, monkeypatch):
    """Rank-1 outputs change 500 ps after each rise of a 1.6 ns clock: 500 ps hold, 1100 ps setup."""
    time = np.arange(0, 60e-9, 5e-12)
    clock = np.sin(2 * np.pi * (time - 0.4e-9) / 1.6e-9)
    changes = 0.9e-9 + 1.6e-9 * np.arange(36)
    after = 0.3 * (-1.0) ** np.arange(changes.size)
    data = np.interp(time, np.column_stack([changes - 10e-12, changes + 10e-12]).ravel(),
                     np.column_stack([-after, after]).ravel())
    seen = []

    def measure(path, vdd, words, first_edge, word, start, count, rank2_span):
        seen.append((first_edge, word, start, count, len(words)))
        return dict(zip(("rank2_setup", "rank2_hold"), margins.rank2(time, {"r1a": data}, clock, 10e-9, 50e-9, rank2_span)))

    monkeypatch.setattr(margins, "measure", measure)
    found = run.retiming_margins(tmp_path, VDD, run.HALF)
    assert found["rank2_setup"] * 1e12 == pytest.approx(1100, abs=1)
    assert found["rank2_hold"] * 1e12 == pytest.approx(500, abs=1)
    assert seen == [(run.HALF.first_word_edge, 6.4e-9, run.HALF.compare, run.HALF.words_compared, run.HALF.words_sent)]
    with pytest.raises(margins.MarginError):
        run.retiming_margins(tmp_path, VDD, run.FULL)


# the half-rate run and the command

def test_half_rate_deck_runs_to_its_own_stop(tmp_path, monkeypatch):
    stops, stimuli = [], []
    monkeypatch.setattr(run, "simulate", lambda folder, deck, environment, stop=None: stops.append(stop))
    monkeypatch.setattr(run, "stimulus", lambda *args, **options: stimuli.append(options))
    monkeypatch.setattr(run, "link", lambda *args: None)
    run.run_deck(tmp_path, "h", "n", VDD, 10, {}, offset_code=0, rate=run.HALF)
    run.run_deck(tmp_path, "h", "n", VDD, 10, {}, offset_code=0)
    assert stops == [run.HALF.stop, run.T_STOP]
    assert stimuli == [{"offset_code": 0, "rate": run.HALF}, {"offset_code": 0}]


def fake_half_stages(monkeypatch, fail_at=None):
    calls = {}

    def run_deck(folder, header, netlist, vdd, deskew_code, environment, **options):
        calls["deck"] = (folder, deskew_code, options)
        if fail_at == "deck":
            raise RuntimeError("ngspice failed in the half-rate deck")
        return 1.25e-10, 2e-7

    def word_figures(folder, vdd, rate):
        calls["words"] = rate
        return {"prbs7_errors": 3, "prbs7_bits": 128}

    def retiming_margins(folder, vdd, rate):
        calls["margins"] = rate
        if fail_at == "margins":
            raise margins.MarginError("no sampling window")
        return {"des4to8_setup_a3_ps": 12.5, "des4to8_order_errors": 0, "des4to8_checked_bits": 121}

    monkeypatch.setattr(run, "run_deck", run_deck)
    monkeypatch.setattr(run, "word_figures", word_figures)
    monkeypatch.setattr(run, "retiming_margins", retiming_margins)
    return calls


TRAINED = {"deskew_code": 4.0, "offset_code_3": 2.0, "deskew_code_half": 7.0, "offset_code_half_3": -3.0}


def test_half_rate_figures_carry_the_prefix(tmp_path, monkeypatch):
    calls = fake_half_stages(monkeypatch)
    figures = {"prbs7_errors": 0}
    run.run_half(tmp_path / "half", "h", "n", VDD, TRAINED, {}, figures)
    assert calls["deck"] == (tmp_path / "half", 7, {"offset_code": -3, "rate": run.HALF})
    assert calls["words"] is run.HALF and calls["margins"] is run.HALF
    assert figures["prbs7_errors"] == 0
    assert {name: figures[name] for name in ("half_deskew_code", "half_offset_code", "half_prbs7_errors",
                                             "half_prbs7_bits", "half_des4to8_setup_a3_ps",
                                             "half_des4to8_checked_bits")} == {
        "half_deskew_code": 7, "half_offset_code": -3, "half_prbs7_errors": 3, "half_prbs7_bits": 128,
        "half_des4to8_setup_a3_ps": 12.5, "half_des4to8_checked_bits": 121}
    assert figures["half_op_step_ps"] == pytest.approx(125) and figures["half_op_ramp_ns"] == pytest.approx(200)
    assert "half_cpu_s" in figures
    assert all(name == "prbs7_errors" or name.startswith("half_") for name in figures)


def test_failing_half_rate_run_keeps_the_figures_before_it(tmp_path, monkeypatch):
    fake_half_stages(monkeypatch, fail_at="margins")
    figures = {}
    with pytest.raises(ValueError):
        run.run_half(tmp_path / "half", "h", "n", VDD, TRAINED, {}, figures)
    assert figures["half_prbs7_errors"] == 3 and "half_des4to8_setup_a3_ps" not in figures


def fake_full_run(tmp_path, monkeypatch, half_fails=False, arguments=("--half-at", "slow")):
    """lane.run's main as signoff starts it at slow, every stage replaced by a stand-in."""
    halves = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setattr(sys, "argv", ["lane.run", *arguments])
    monkeypatch.setattr(run, "run_model", lambda *args: ({**TRAINED, "model_cpu_s": 1.0, "latch_margins": {}}, None, None))
    monkeypatch.setattr(run, "run_deck", lambda *args, **options: (2.5e-10, 2e-7))
    monkeypatch.setattr(run, "measure", lambda folder, vdd: {"prbs7_errors": 0, "prbs7_bits": 256})
    monkeypatch.setattr(run, "compare_model", lambda *args: {})
    monkeypatch.setattr(run, "retiming_margins", lambda folder, vdd: {"des4to8_setup_ps": 150.0})
    monkeypatch.setattr(run, "compare_margins", lambda *args: {})

    def run_half(folder, header, netlist, vdd, found, environment, figures):
        halves.append((folder, vdd))
        figures["half_deskew_code"] = 7
        if half_fails:
            raise RuntimeError("ngspice failed in the half-rate deck")
        figures["half_prbs7_errors"] = 2

    monkeypatch.setattr(run, "run_half", run_half)
    return halves


def test_failing_half_rate_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    halves = fake_full_run(tmp_path, monkeypatch, half_fails=True)
    assert run.main() == 1
    captured = capsys.readouterr()
    assert halves == [(tmp_path / "half", 1.08)]
    assert "prbs7_errors = 0" in captured.out and "half_deskew_code = 7" in captured.out
    assert "\ncpu_s = " not in captured.out
    assert "half-rate deck" in captured.err


def test_half_rate_run_follows_the_full_rate_one(tmp_path, monkeypatch, capsys):
    halves = fake_full_run(tmp_path, monkeypatch)
    assert run.main() == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert halves == [(tmp_path / "half", 1.08)]
    assert names.index("des4to8_setup_ps") < names.index("half_deskew_code") < names.index("half_prbs7_errors")


@pytest.mark.parametrize("arguments", [(), ("--half-at", "typ,fast"), ("--half-at", "")])
def test_half_rate_runs_only_at_the_listed_corners(tmp_path, monkeypatch, capsys, arguments):
    halves = fake_full_run(tmp_path, monkeypatch, arguments=arguments)
    assert run.main() == 0
    assert halves == []
    assert "half_" not in capsys.readouterr().out


def test_unknown_half_rate_corner_fails(tmp_path, monkeypatch):
    fake_full_run(tmp_path, monkeypatch, arguments=("--half-at", "slow,slwo"))
    with pytest.raises(SystemExit) as stop:
        run.main()
    assert stop.value.code != 0
