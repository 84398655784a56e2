import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossed", ROOT / "tools/crossed.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)


@pytest.fixture
def corners(monkeypatch):
    monkeypatch.setattr(crossed.ngrun, "corners", crossed.table)
    return crossed.table()


# corner table
def test_crossed_names_leave_the_locked_corners_alone(corners):
    locked = crossed.LOCKED()
    assert set(locked) == {"typ", "slow", "slow_cold", "fast", "fast_hot"}
    assert len(corners) == len(locked) + len(crossed.CORNERS)
    for name, corner in locked.items():
        assert corners[name] == corner


def test_every_crossed_corner_stays_in_the_specified_ranges():
    for corner in crossed.CORNERS:
        supplies = [corner["vdd"], corner["params"].get("vdd_near", corner["vdd"])]
        assert all(1.14 <= supply <= 1.26 for supply in supplies), corner["name"]
        assert -40 <= corner["temp"] <= 125, corner["name"]


def test_no_crossed_corner_repeats_a_locked_one():
    keys = ("process", "vdd", "temp", "res", "cap")
    locked = {tuple(corner.get(key, "typ") for key in keys) for corner in crossed.LOCKED().values()}
    for corner in crossed.CORNERS:
        if "vdd_near" not in corner["params"]:
            assert tuple(corner[key] for key in keys) not in locked, corner["name"]


def test_the_requested_crossings_are_all_there():
    by_name = {corner["name"]: corner for corner in crossed.CORNERS}
    assert (by_name["ff_low_hot"]["process"], by_name["ff_low_hot"]["vdd"], by_name["ff_low_hot"]["temp"]) == ("ff", 1.14, 125)
    assert (by_name["ss_bcs"]["process"], by_name["ss_bcs"]["res"], by_name["ss_bcs"]["cap"]) == ("ss", "bcs", "bcs")
    assert (by_name["ff_wcs"]["process"], by_name["ff_wcs"]["res"], by_name["ff_wcs"]["cap"]) == ("ff", "wcs", "wcs")
    assert by_name["sf"]["process"] == "sf" and by_name["fs"]["process"] == "fs"
    splits = {(by_name[name]["params"]["vdd_near"], by_name[name]["vdd"]) for name in crossed.SPLIT}
    assert splits == {(1.26, 1.14), (1.14, 1.26)}


def test_reference_current_follows_the_resistors():
    scale = {"wcs": 0.9, "typ": 1.0, "bcs": 1.1}
    for corner in crossed.CORNERS:
        assert corner["params"]["iref_scale"] == scale[corner["res"]], corner["name"]


def test_headers_name_the_crossed_models(corners):
    sf = crossed.ngrun.header("sf")
    assert "cornerMOSlv.lib mos_sf\n" in sf and "dio_tt" in sf and "res_typ" in sf
    crossed_passives = crossed.ngrun.header("ss_bcs")
    assert "mos_ss\n" in crossed_passives and "res_bcs" in crossed_passives and "cap_bcs" in crossed_passives
    split = crossed.ngrun.header("split_hl_slow_cold")
    assert ".param vdd=1.14\n" in split and ".param vdd_near=1.26\n" in split
    assert ".param vdd_near=1.14\n" in crossed.ngrun.header("ff_low_hot")


def test_split_decks_run_only_at_split_corners():
    assert crossed.applies("deskew_split", "split_lh_fast_hot")
    assert not crossed.applies("deskew_split", "sf")
    assert crossed.applies("deskew", "sf")
    assert not crossed.applies("deskew", "split_hl_slow_cold")


def test_the_split_deck_takes_the_line_from_the_near_die():
    text = (ROOT / "tests/cases/deskew_split.sp").read_text()
    assert "{vdd_near-0.15}" in text and "{vdd-0.15}" not in text
    assert "xpadp INP VDD VSS pad_esd" in text


# figures and judging
def test_figures_read_names_and_numbers_last_one_kept():
    text = "range_ps = 131.5\nnoise\nmax_step_ps = 9.2e+00\nrange_ps = -4\nbad = nan\ncode = 12 extra\n"
    found = crossed.figures(text)
    assert found["range_ps"] == -4 and found["max_step_ps"] == 9.2
    assert math.isnan(found["bad"]) and "code" not in found


def test_judge_both_sides_of_a_limit():
    checks = [("swing_mvppd", ">=", 500, "row driver_swing"), ("errors", "<=", 0, "bench")]
    assert crossed.judge({"swing_mvppd": 510, "errors": 0}, checks) == []
    failures = crossed.judge({"swing_mvppd": 490, "errors": 2}, checks)
    assert len(failures) == 2 and "490" in failures[0] and "errors = 2" in failures[1]


def test_judge_fails_a_missing_or_broken_figure():
    checks = [("range_ps", ">=", 120, "row deskew_range")]
    assert crossed.judge({}, checks) == ["no range_ps"]
    assert crossed.judge({"range_ps": float("nan")}, checks) == ["range_ps = nan"]


def test_latch_swing_known_answer(tmp_path):
    rows = []
    for k in range(100):
        time = k * 1e-10
        q = 0.3 if k % 2 else -0.25
        row = [time, 0] * 8
        row[5], row[7] = q, -q
        rows.append(" ".join(str(value) for value in row))
    (tmp_path / "latch_tail.txt").write_text("\n".join(rows) + "\n")
    assert crossed.latch_swing(tmp_path / "latch_tail.txt") == pytest.approx(1.1)


def test_latch_swing_refuses_a_garbled_table(tmp_path):
    (tmp_path / "latch_tail.txt").write_text("time v(q_p)\n1 2\n")
    with pytest.raises(ValueError):
        crossed.latch_swing(tmp_path / "latch_tail.txt")


def test_a_missing_deck_is_reported_not_run(monkeypatch):
    monkeypatch.setitem(crossed.BENCHES, "ghost", {"deck": "benches/no_such_bench.sp", "checks": []})
    result = crossed.run_one("ghost", "sf")
    assert result["state"] == "not run" and "no deck" in result["how"]


def test_the_twin_corner_runs_only_the_deskew_bench():
    assert crossed.applies("deskew", "ss_high_cold")
    assert not crossed.applies("mux2", "ss_high_cold")
    assert not crossed.applies("deskew", "slow_cold")


def test_a_run_error_is_read_on_its_own_line():
    log = 'Too many parameters for subcircuit type "rx_amp" (instance: xxamp)\n\nError: incomplete or empty netlist\n'
    found = crossed.RUN_ERROR.findall(log)
    assert found[0].startswith("Too many parameters") and found[1] == "Error: incomplete or empty netlist"


# split copies against their benches
def with_bits(text):
    """The deck with its generated PRBS table written in place of the include line."""
    return re.sub(r"(?m)^\.include \$ROOT/(\S+_bits\.spice)\n",
                  lambda match: (ROOT / match.group(1)).read_text().split("\n", 1)[1], text)


def unsplit(text):
    """A split copy with its one change taken back out, blank lines dropped."""
    lines = [line for line in text.splitlines()[1:] if line.strip()
             and not line.startswith(("* copy of benches/", "* and every block on the far die's", "vnear "))]
    text = "\n".join(lines).replace("{vdd_near", "{vdd").replace(" VDD_NEAR 0 1", " VDD 0 1")
    return text.replace(" vdd_tx ", " vdd_rx ")


@pytest.mark.parametrize("name", ["demux", "deskew", "rxoffset", "farclk"])
def test_each_split_copy_is_its_present_bench_with_one_change(name):
    bench = with_bits((ROOT / f"benches/{name}.sp").read_text())
    copy = with_bits((ROOT / f"tests/cases/{name}_split.sp").read_text())
    assert copy.splitlines()[0] == bench.splitlines()[0] + ", near and far supplies split"
    assert "vdd_near" in copy.lower()
    assert unsplit(copy) == "\n".join(line for line in bench.splitlines()[1:] if line.strip())


def test_demux_runs_at_single_corners_and_its_copy_at_split_ones():
    assert crossed.applies("demux", "ss_bcs") and not crossed.applies("demux", "split_hl_fast_hot")
    assert crossed.applies("demux_split", "split_hl_fast_hot") and not crossed.applies("demux_split", "ss_bcs")


def test_farclk_is_judged_on_its_own_centring_checks():
    checks = crossed.BENCHES["farclk"]["checks"]
    good = {"code": 7, "offset_ps": -3.5, "code_half": 2, "offset_half_ps": 19.9}
    assert crossed.judge(good, checks) == []
    assert len(crossed.judge(good | {"code": 14}, checks)) == 1
    assert len(crossed.judge(good | {"code_half": 1}, checks)) == 1
    assert len(crossed.judge(good | {"offset_ps": 20.5, "offset_half_ps": -21}, checks)) == 2
    assert crossed.judge({key: value for key, value in good.items() if key != "offset_half_ps"}, checks) == ["no offset_half_ps"] * 2
