import pytest

from lane import run


def fake_ngspice(tmp_path, monkeypatch, fails):
    """ngspice stand-in whose ramped operating point fails for the first `fails` runs."""
    calls = []

    def simulate(folder, deck, environment, stop=None):
        calls.append((folder / deck).read_text())
        (folder / "lane.log").write_text("log\n")
        if len(calls) <= fails:
            raise run.OperatingPointError("ramp failed")

    monkeypatch.setattr(run, "simulate", simulate)
    monkeypatch.setattr(run, "stimulus", lambda *args, **options: None)
    monkeypatch.setattr(run, "link", lambda *args: None)
    return calls


@pytest.mark.parametrize("fails", [0, 1, 2])
def test_each_failed_ramp_takes_the_next_one(tmp_path, monkeypatch, fails):
    calls = fake_ngspice(tmp_path, monkeypatch, fails)
    step, ramp = run.run_deck(tmp_path, "h", "n", 1.2, 8, {})
    assert (step, ramp) == run.OP_RAMPS[fails]
    assert len(calls) == fails + 1
    assert f"optran 1 0 0 {step:.4g} {ramp:.4g} {ramp:.4g}" in calls[-1]
    assert run.OP_LINE not in calls[-1] or fails == 0
    assert len(list(tmp_path.glob("lane-op-*ps-*ns.log"))) == fails


def test_the_ramps_get_finer_or_longer_and_end_on_the_long_one():
    steps = [step for step, _ in run.OP_RAMPS]
    ramps = [ramp for _, ramp in run.OP_RAMPS]
    assert steps == sorted(steps, reverse=True) and ramps == sorted(ramps)
    assert run.OP_RAMPS[-1] == (1.25e-10, 1e-6)


def test_a_ramp_that_never_gets_through_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, len(run.OP_RAMPS))
    with pytest.raises(run.OperatingPointError):
        run.run_deck(tmp_path, "h", "n", 1.2, 8, {})


def test_a_deck_without_its_ramp_line_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 0)
    monkeypatch.setattr(run, "OP_LINE", "optran 9 9 9")
    with pytest.raises(ValueError):
        run.run_deck(tmp_path, "h", "n", 1.2, 8, {})


def test_the_log_of_a_failed_ramp_is_an_operating_point_error(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n")
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: Transient op failed, timestep too small'\n")
    script.chmod(0o755)
    import os
    with pytest.raises(run.OperatingPointError):
        run.simulate(tmp_path, "deck.sp", os.environ | {"PATH": f"{tmp_path}:{os.environ['PATH']}"})
