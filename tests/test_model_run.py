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
