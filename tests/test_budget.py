import pytest

from model import budget, params
from model.simulate import ROOT

KNOWN = ROOT / "tests/cases/params_known.txt"


def with_cursor(tmp_path, changes):
    """The known file with a flat value over the main UI of the named pulses."""
    lines = []
    for line in KNOWN.read_text().splitlines():
        key = line.split(" ", 1)[0]
        if key in changes:
            samples = [0.0] * 8 + [changes[key]] * 16 + [0.0] * 24
            line = f"{key} 48 " + " ".join(f"{value:g}" for value in samples)
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return params.read(path)


def test_known_pulse():
    figures = budget.budget(params.read(KNOWN))
    assert figures["main_mv"] == pytest.approx(300)
    assert figures["isi_mv"] == pytest.approx(50)
    assert figures["crosstalk_mv"] == pytest.approx(0)
    assert figures["offset_residual_mv"] == pytest.approx(1.25)
    assert figures["eye_height_mv"] == pytest.approx(2 * (300 - 50 - 1.25))


def test_noise_and_latch_close_the_eye_in_proportion(tmp_path):
    text = KNOWN.read_text().replace("noise_rms_mv 0", "noise_rms_mv 2").replace("latch_sens_mv 0", "latch_sens_mv 10")
    path = tmp_path / "params.txt"
    path.write_text(text)
    figures = budget.budget(params.read(path))
    assert figures["latch_input_mv"] == pytest.approx(5)
    assert figures["eye_height_mv"] == pytest.approx(2 * (300 - 50 - 1.25 - 5 - 7.034 * 2))


def test_jitter_narrows_the_eye():
    values = params.read(KNOWN)
    clean = budget.budget(values)["eye_width_ui"]
    values["jitter_rms_ps"] = 4.0
    assert budget.budget(values)["eye_width_ui"] == pytest.approx(clean - 2 * 7.034 * 4 / 400)


@pytest.mark.parametrize("aggressor1, aggressor2, clock, worst", [
    (0.02, 0.01, 0.005, 30),    # inner lane worst
    (0.01, 0.02, 0.005, 30),
    (0.01, 0.002, 0.03, 40),    # edge lane, with the clock beside it, worst
    (0.002, 0.01, 0.03, 40),
])
def test_worst_lane_crosstalk(tmp_path, aggressor1, aggressor2, clock, worst):
    values = with_cursor(tmp_path, {"pulse_agg1": aggressor1, "pulse_agg2": aggressor2, "pulse_clock": clock})
    assert budget.budget(values)["crosstalk_mv"] == pytest.approx(worst)


@pytest.mark.parametrize("old, new, message", [
    ("noise_rms_mv 0\n", "", "missing noise_rms_mv"),
    ("rx_gain 2", "rx_gain two", "not a number"),
    ("rx_gain 2", "rx_gain 2 3", "takes one value"),
    ("spu 16", "spu 16\nspu 16", "given twice"),
    ("pulse_agg1 48", "pulse_agg1 47", "sample count"),
    ("dac_mv 0 2.5", "dac_mv 0 2.5 5", "takes 32 values"),
    ("corner known", "corner known\nvictim_gain 1", "unknown parameter"),
])
def test_bad_file_fails(tmp_path, capsys, old, new, message):
    path = tmp_path / "params.txt"
    text = KNOWN.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(params.ParameterError, match=message):
        params.read(path)
    assert budget.main([str(path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert budget.main([str(tmp_path / "none.txt")]) == 1
