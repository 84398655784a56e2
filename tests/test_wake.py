import sys

import pytest

from model import params, run, wake
from model.simulate import ROOT

KNOWN = ROOT / "tests/cases/params_known.txt"
SETTLING = {"bias_settle_ns_near": 118.68, "bias_settle_ns_far": 116.28}


def test_merge_replaces_both_settling_lines_only(tmp_path):
    text = KNOWN.read_text()
    path = tmp_path / "params.txt"
    path.write_text(wake.merged(text, SETTLING))
    before, after = params.read(KNOWN), params.read(path)
    assert after["bias_settle_ns_near"] == 118.68
    assert after["bias_settle_ns_far"] == 116.28
    assert before["bias_settle_ns_near"] == 20 and before["bias_settle_ns_far"] == 25
    changed = [a for a, b in zip(path.read_text().splitlines(), text.splitlines()) if a != b]
    assert changed == ["bias_settle_ns_near 118.68", "bias_settle_ns_far 116.28"]


def test_merge_keeps_near_and_far_apart():
    text = wake.merged(KNOWN.read_text(), {"bias_settle_ns_near": 30.5, "bias_settle_ns_far": 7.25})
    assert "bias_settle_ns_near 30.5\n" in text and "bias_settle_ns_far 7.25\n" in text


@pytest.mark.parametrize("settling, message", [
    ({"bias_settle_ns_near": 28.0}, "not bias_settle_ns_near and bias_settle_ns_far"),
    ({}, "gave nothing"),
    ({"bias_settle_ns_near": 28.0, "bias_settle_ns_far": float("nan")}, "not a positive time"),
    ({"bias_settle_ns_near": -1.0, "bias_settle_ns_far": 24.0}, "not a positive time"),
])
def test_merge_refuses_a_short_or_garbled_bias_run(settling, message):
    with pytest.raises(run.BenchError, match=message):
        wake.merged(KNOWN.read_text(), settling)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("bias_settle_ns_far 25\n", ""), "has no bias_settle_ns_far"),
    (lambda text: text + "bias_settle_ns_near 20\n", "given twice"),
    (lambda text: text.replace("bias_settle_ns_near 20", "bias_settle_ns_near 20 21"), "2 values"),
    (lambda text: "", "has no bias_settle_ns_near, bias_settle_ns_far"),
])
def test_merge_refuses_a_garbled_parameter_file(change, message):
    with pytest.raises(run.BenchError, match=message):
        wake.merged(change(KNOWN.read_text()), SETTLING)


def bench(monkeypatch, tmp_path, **environment):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(sys, "argv", ["wake"])
    return wake.main()


BIAS_NETLIST = ".subckt bias IREF EN HALF VBN IB VDD VSS\n.ends bias\n"


def typ_bench(monkeypatch, tmp_path, netlist_text=BIAS_NETLIST):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return bench(monkeypatch, tmp_path, SIGNOFF_CORNER="typ", SIGNOFF_HEADER=tmp_path / "header.spice",
                 SIGNOFF_NETLIST=netlist)


def test_other_corner_fails(monkeypatch, tmp_path, capsys):
    assert bench(monkeypatch, tmp_path, SIGNOFF_CORNER="slow") == 1
    assert "typ only" in capsys.readouterr().err


def test_signoff_run_without_netlist_fails(monkeypatch, tmp_path, capsys):
    assert bench(monkeypatch, tmp_path, SIGNOFF_CORNER="typ", SIGNOFF_HEADER=tmp_path / "header.spice") == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_empty_netlist_fails(monkeypatch, tmp_path, capsys):
    assert typ_bench(monkeypatch, tmp_path, "* The cells of bench wake\n") == 1
    assert "no subcircuit" in capsys.readouterr().err


def test_bias_run_without_far_settling_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(wake, "bias_run", lambda *arguments: {"bias_settle_ns_near": 28.0})
    monkeypatch.setattr(run, "train", lambda *arguments: pytest.fail("training ran without the far settling"))
    assert typ_bench(monkeypatch, tmp_path) == 1
    assert "not bias_settle_ns_near and bias_settle_ns_far" in capsys.readouterr().err


def test_missing_typ_parameters_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(wake, "bias_run", lambda *arguments: dict(SETTLING))
    monkeypatch.setattr(wake, "TYP_PARAMS", tmp_path / "missing.txt")
    assert typ_bench(monkeypatch, tmp_path) == 1
    assert "missing.txt" in capsys.readouterr().err


def test_bias_run_on_a_netlist_without_the_bias_block_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lane_gate VBNI EN VBN VDD VSS\n.ends lane_gate\n")
    header = tmp_path / "header.spice"
    header.write_text("* typ\n")
    with pytest.raises(run.BenchError, match="bias block run failed"):
        wake.bias_run(tmp_path / "bias", header, netlist)
