import shutil
from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_synth_counts_cells_and_flip_flops():
    assert run.synth_counts(case("synth_stat.txt")) == (41, 26)


def test_synth_rows_must_add_up():
    text = case("synth_stat.txt").replace("       24 1.18E+03   sg13g2_dfrbpq_1", "       12 1.18E+03   sg13g2_dfrbpq_1")
    with pytest.raises(run.FlowError):
        run.synth_counts(text)


def test_corner_slacks():
    assert run.corner_slacks(case("corners.rpt")) == {"slow": (0.477, 0.3125), "fast": (1.25, 0.121)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_corners_in_both_orders(order):
    slacks = list(run.corner_slacks(case("corners.rpt")).values())[::order]
    assert run.worst(slacks) == (0.477, 0.121)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_dies_in_both_orders(order):
    near = (0.5, -0.02)
    far = (-1.5, 0.3)
    assert run.worst([near, far][::order]) == (-1.5, -0.02)


def test_core_area_and_route_metrics():
    assert run.metric(case("finish.json"), "__design__core__area", "core area") == 184114
    assert run.metric(case("route.json"), "route__drc_errors", "drc") == 3


@pytest.mark.parametrize("first, last", [(1, 0), (0, 1)])
def test_repeated_metric_takes_its_last_value(first, last):
    text = (f'{{"detailedroute__antenna__violating__nets": {first},'
            f' "detailedroute__antenna__violating__nets": {last}}}')
    assert run.metric(text, "__antenna__violating__nets", "antenna") == last


@pytest.mark.parametrize("text", [
    "corner slow setup_slack 0.4770 hold_slack 0.3125\n",
    "corner slow setup_slack 0.4770 hold_slack 0.3125\ncorner fast setup_slack nan hold_slack 0.1\n",
    "corner slow setup_slack 0.4770 hold_slack 0.3125\ncorner fast setup_slack 1e+30 hold_slack 0.1\n",
    "corner slow setup_slack 0.4770 hold_slack 0.3125\ncorner fast setup_slack x hold_slack 0.1\n",
    "",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(run.FlowError):
        run.corner_slacks(text)


@pytest.mark.parametrize("text", ["{", "{}", "[]", '[["finish__design__core__area", 1, 2]]', '{"finish__design__core__area": "big"}'])
def test_garbled_metrics_fail(text):
    with pytest.raises(run.FlowError):
        run.metric(text, "__design__core__area", "core area")


def test_garbled_synth_report_fails():
    with pytest.raises(run.FlowError):
        run.synth_counts("=== near_top ===\n   cells\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.read(tmp_path / "6_corners.rpt")


def fake_flow(tmp_path, recipe):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(f"%:\n\t{recipe}\n")
    return home


def finished_die(work, name):
    die = run.Die(name, work, 1)
    die.logs.mkdir(parents=True)
    die.reports.mkdir(parents=True)
    shutil.copy(CASES / "synth_stat.txt", die.reports / "synth_stat.txt")
    shutil.copy(CASES / "corners.rpt", die.reports / "6_corners.rpt")
    shutil.copy(CASES / "finish.json", die.logs / "6_report.json")
    shutil.copy(CASES / "route.json", die.logs / "5_2_route.json")
    return die


def test_finished_flow_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path, "@true")))
    finished_die(tmp_path, "near_top")
    assert run.main(["--die", "near_top", "--work", str(tmp_path), "--keep"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["route_violations"] == "3"
    assert printed["setup_slack_ns"] == "0.477"
    assert printed["hold_slack_ns"] == "0.121"
    assert printed["near_top_cells"] == "41"
    assert printed["near_top_core_area_um2"] == "184114"


def test_placement_run_prints_its_slack(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path, "@true")))
    die = finished_die(tmp_path, "far_top")
    shutil.copy(CASES / "place.json", die.logs / "3_5_place_dp.json")
    assert run.main(["--die", "far_top", "--through", "place", "--work", str(tmp_path), "--keep"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["far_top_place_setup_slack_ns"] == "-7.989"
    assert "setup_slack_ns" not in printed


def test_crashed_step_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path, "@exit 2")))
    assert run.main(["--die", "near_top", "--work", str(tmp_path)]) == 1
    assert "synth failed" in capsys.readouterr().err


def test_missing_report_after_the_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path, "@true")))
    die = finished_die(tmp_path, "near_top")
    (die.reports / "6_corners.rpt").unlink()
    assert run.main(["--die", "near_top", "--work", str(tmp_path), "--keep"]) == 1
    assert "6_corners.rpt" in capsys.readouterr().err
