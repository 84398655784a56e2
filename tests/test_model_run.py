import sys

import pytest

from model import run
from model.simulate import ROOT

KNOWN = ROOT / "tests/cases/params_known.txt"


@pytest.mark.parametrize("near_ns, far_ns, expected", [
    (107.5, 82.1, (18, 15)),    # near settles last: its own time sets it
    (20.0, 82.1, (16, 15)),     # far settles last: the near die waits one cycle past the far die
])
def test_settle_cycles(near_ns, far_ns, expected):
    assert run.settle_cycles({"bias_settle_ns_near": near_ns, "bias_settle_ns_far": far_ns}) == expected


def test_settle_past_the_register_fails():
    with pytest.raises(run.BenchError, match="63-cycle"):
        run.settle_cycles({"bias_settle_ns_near": 500.0, "bias_settle_ns_far": 20.0})


def bench(monkeypatch, tmp_path, *arguments):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["run", "--dir", str(tmp_path), *arguments])
    return run.main()


def test_missing_parameter_file_fails(monkeypatch, tmp_path, capsys):
    assert bench(monkeypatch, tmp_path, "--params", str(tmp_path / "none.txt")) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_parameter_file_fails(monkeypatch, tmp_path, capsys):
    garbled = tmp_path / "params.txt"
    garbled.write_text(KNOWN.read_text().replace("rx_gain 2", "rx_gain"))
    assert bench(monkeypatch, tmp_path, "--params", str(garbled)) == 1
    assert "rx_gain" in capsys.readouterr().err


def test_file_of_another_corner_fails(monkeypatch, tmp_path, capsys):
    assert bench(monkeypatch, tmp_path, "--corner", "slow", "--params", str(KNOWN)) == 1
    assert "not at slow" in capsys.readouterr().err


@pytest.mark.usefixtures("icarus")
@pytest.mark.parametrize("code, early, late", [
    (8, 160.417, 187.5),    # sampled at the pad's bit centre
    (0, 80.417, 267.5),     # 80 ps earlier
])
def test_latch_margins_of_the_known_pulse(tmp_path, code, early, late):
    # Between 7/16 and 8/16 UI after a bit's centre the known pulse of the bit before it drops from
    # 0.05 V to 0, so an edge crosses zero at 15/32 UI when that bit differs and at 91/192 UI when it
    # is the same. Its front end delays the edge after a run of two or more by 50 ps more than the
    # isolated bit, so the earliest sample follows such an edge, and the latest precedes the edge
    # that ends a single bit.
    found = run.latch_margins(KNOWN, tmp_path, code, bits=256)
    assert found == pytest.approx({"early_rise_ps": early, "late_rise_ps": late,
                                   "early_fall_ps": early, "late_fall_ps": late}, abs=0.05)


def test_latch_margins_refuse_a_wrong_code(tmp_path):
    with pytest.raises(run.BenchError, match="out of range"):
        run.latch_margins(KNOWN, tmp_path, 16)
