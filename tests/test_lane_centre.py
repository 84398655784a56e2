import numpy as np
import pytest

from lane import eye, prbs, run
import stepped

UI = 400e-12
PS = 1e-12
START = 1e-9
STEP = 2e-12
BITS = np.resize(prbs.prbs7(127), 300)
TIME = np.arange(0, START + (BITS.size + 1) * UI, STEP)
WINDOW = (3e-9, TIME[-1] - 3e-9)


def levels(at, values, first):
    """Linear 20 ps edges from one level to the next, each crossing midway exactly at its time."""
    return stepped.steps(TIME, at, values, first)


def data(even=0.0, odd=0.0, isi_even=0.0, isi_odd=0.0):
    """PRBS7 whose crossing at boundary k (between bits k - 1 and k) is shifted by even or odd, and by a
    further isi_even or isi_odd after two equal bits."""
    at, values = [], []
    for k in range(1, BITS.size):
        shift = even if k % 2 == 0 else odd
        if k >= 2 and BITS[k - 1] == BITS[k - 2]:
            shift += isi_even if k % 2 == 0 else isi_odd
        at.append(START + k * UI + shift)
        values.append(0.2 if BITS[k] else -0.2)
    return levels(at, values, 0.2 if BITS[0] else -0.2)


def clock(rise_late=0.0, fall_late=0.0, moved=None):
    """Rises in even bit slots and falls in odd ones, each late of its slot's middle by the given time."""
    count = BITS.size // 2
    rises = START + (2 * np.arange(count) + 0.5) * UI + rise_late
    falls = START + (2 * np.arange(count) + 1.5) * UI + fall_late
    if moved is not None:
        rises[moved[0]] += moved[1]
    at = np.ravel(np.column_stack([rises, falls]))
    return levels(at, np.resize([0.3, -0.3], at.size), -0.3)


def timing(volts, ticks):
    return eye.latch_timing(TIME, volts, ticks, UI, *WINDOW)


# slots of the rise hold bits that open at boundaries with crossings at +20 and +36 ps and close at
# -6 and +2 ps; the fall's slots the other way round
SKEWED = {"even": 20e-12, "odd": -6e-12, "isi_even": 16e-12, "isi_odd": 8e-12}


def test_known_centres_widths_and_margins():
    found = timing(data(**SKEWED), clock(25e-12, -40e-12))
    assert found["width"] / PS == pytest.approx(358, abs=0.5)
    expected = {"rise": {"centre": 10, "width": 358, "early": 189, "late": 169},
                "fall": {"centre": -51, "width": 418, "early": 158, "late": 260}}
    for edge, figures in expected.items():
        for name, value in figures.items():
            assert found[edge][name] / PS == pytest.approx(value, abs=0.5), (edge, name)


def test_early_clock_reads_negative():
    found = timing(data(**SKEWED), clock(-25e-12, 40e-12))
    assert found["rise"]["centre"] / PS == pytest.approx(-40, abs=0.5)
    assert found["fall"]["centre"] / PS == pytest.approx(29, abs=0.5)
    assert found["rise"]["early"] / PS == pytest.approx(139, abs=0.5)
    assert found["fall"]["late"] / PS == pytest.approx(180, abs=0.5)


@pytest.mark.parametrize("high, low", [(370e-12, 430e-12), (430e-12, 370e-12)])
def test_unequal_duty_cycle_shows_on_each_edge(high, low):
    half_error = (2 * UI - 2 * high) / 4
    ticks = clock(half_error, -half_error)
    found = timing(data(), ticks)
    assert found["rise"]["centre"] / PS == pytest.approx(half_error / PS, abs=0.5)
    assert found["fall"]["centre"] / PS == pytest.approx(-half_error / PS, abs=0.5)
    assert abs(found["rise"]["centre"] - found["fall"]["centre"]) / PS == pytest.approx(30, abs=0.5)
    # the folded figure reads the same clock as centred
    assert eye.phase_offset(TIME, data(), ticks, UI, *WINDOW) / PS == pytest.approx(0, abs=0.5)


def test_one_late_edge_sets_the_late_margin():
    found = timing(data(), clock(moved=(80, 30e-12)))
    assert found["rise"]["late"] / PS == pytest.approx(170, abs=0.5)
    assert found["rise"]["early"] / PS == pytest.approx(200, abs=0.5)
    assert found["fall"]["late"] / PS == pytest.approx(200, abs=0.5)


def test_crossing_spread_sets_the_width():
    found = timing(data(isi_even=30e-12, isi_odd=30e-12), clock())
    assert found["width"] / PS == pytest.approx(370, abs=0.5)
    assert found["rise"]["width"] / PS == pytest.approx(370, abs=0.5)
    assert found["fall"]["width"] / PS == pytest.approx(370, abs=0.5)


@pytest.mark.parametrize("case", ["nan", "flat data", "flat clock", "full-rate clock", "same slots", "short", "window"])
def test_garbled_input_fails(case):
    volts, ticks, window = data(), clock(), WINDOW
    if case == "nan":
        volts[5000] = np.nan
    elif case == "flat data":
        volts = np.full(TIME.size, 0.2)
    elif case == "flat clock":
        ticks = np.full(TIME.size, 0.3)
    elif case == "full-rate clock":
        at = START + (np.arange(2 * BITS.size) + 0.5) * UI / 2
        ticks = levels(at, np.resize([0.3, -0.3], at.size), -0.3)
    elif case == "same slots":
        # high for 100 ps only: both edges in the same bit
        ticks = clock(-50e-12, -UI + 50e-12)
    elif case == "short":
        ticks = ticks[:-1]
    else:
        window = (WINDOW[0], TIME[-1] + 1e-9)
    with pytest.raises(ValueError):
        eye.latch_timing(TIME, volts, ticks, UI, *window)


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([TIME] + [columns[name] for name in names])
    lines = ["time " + " ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_lane_figures_by_name(tmp_path):
    path = tmp_path / "lane_analog.txt"
    write_table(path, {"tx": data(), "ra": data(**SKEWED), "rck": clock(25e-12, -40e-12)})
    figures = run.latch_figures(path, start=WINDOW[0])
    expected = {"latch_eye_width_ps": 358, "latch_eye_width_rise_ps": 358, "latch_eye_width_fall_ps": 418,
                "centre_rise_ps": 10, "centre_fall_ps": -51,
                "margin_early_rise_ps": 189, "margin_late_rise_ps": 169,
                "margin_early_fall_ps": 158, "margin_late_fall_ps": 260}
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.5), name


@pytest.mark.parametrize("case", ["missing", "garbled", "absent"])
def test_lane_table_without_its_columns_fails(tmp_path, case):
    path = tmp_path / "lane_analog.txt"
    if case != "absent":
        write_table(path, {"ra": data(), "rck" if case == "garbled" else "ck": clock()})
    if case == "garbled":
        lines = path.read_text().split("\n")
        lines[3000] = lines[3000].replace("e", "x", 2)
        path.write_text("\n".join(lines))
    with pytest.raises((ValueError, FileNotFoundError)):
        run.latch_figures(path, start=WINDOW[0])


# margin agreement, in percent of the transistor eye width at the latch input

TRANSISTOR = {"latch_eye_width_ps": 250.0, "margin_early_rise_ps": 120.0, "margin_late_rise_ps": 90.0,
              "margin_early_fall_ps": 100.0, "margin_late_fall_ps": 60.0}


@pytest.mark.parametrize("worst", ["early_rise", "late_fall"])
def test_margin_agreement_known_answers_in_both_orders(worst):
    model = {"early_rise_ps": 120.0 + 25.0, "late_rise_ps": 90.0 - 50.0, "early_fall_ps": 100.0, "late_fall_ps": 60.0 + 12.5}
    model[f"{worst}_ps"] += 100.0 if worst == "early_rise" else -100.0
    compared = run.compare_margins(TRANSISTOR, model)
    assert compared["margin_late_rise_err_pct"] == pytest.approx(20.0)
    assert compared["margin_early_fall_err_pct"] == pytest.approx(0.0)
    if worst == "early_rise":
        assert compared["margin_early_rise_err_pct"] == pytest.approx(50.0)
        assert compared["margin_late_fall_err_pct"] == pytest.approx(5.0)
    else:
        assert compared["margin_early_rise_err_pct"] == pytest.approx(10.0)
        assert compared["margin_late_fall_err_pct"] == pytest.approx(35.0)
    assert compared["margin_err_pct"] == pytest.approx(50.0 if worst == "early_rise" else 35.0)
    assert compared["model_margin_late_rise_ps"] == pytest.approx(40.0)


@pytest.mark.parametrize("case", ["missing", "nan", "text", "closed", "no width", "not a table"])
def test_margin_agreement_without_a_figure_fails(case):
    model = {"early_rise_ps": 120.0, "late_rise_ps": 90.0, "early_fall_ps": 100.0, "late_fall_ps": 60.0}
    transistor = dict(TRANSISTOR)
    if case == "missing":
        del model["late_fall_ps"]
    elif case == "nan":
        model["early_fall_ps"] = float("nan")
    elif case == "text":
        model["late_rise_ps"] = "ninety"
    elif case == "closed":
        transistor["latch_eye_width_ps"] = -10.0
    elif case == "no width":
        del transistor["latch_eye_width_ps"]
    else:
        model = [120.0, 90.0, 100.0, 60.0]
    with pytest.raises(ValueError):
        run.compare_margins(transistor, model)


def test_model_without_latch_margins_fails():
    with pytest.raises(ValueError, match="latch margins"):
        run.model_margins({"deskew_code": 5.0, "offset_code_3": 1.0})
    margins = {"early_rise_ps": 1.0}
    assert run.model_margins({"latch_margins": margins}) is margins
