import io
import os

import pytest

from lane import run


def fake_ngspice(folder, text, errors="", status=0):
    """An ngspice stand-in on PATH that writes text to standard output and errors to standard error."""
    (folder / "out.txt").write_bytes(text.encode())
    (folder / "err.txt").write_bytes(errors.encode())
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {folder / 'out.txt'}\ncat {folder / 'err.txt'} >&2\nexit {status}\n")
    script.chmod(0o755)
    (folder / "deck.sp").write_text("* title\n")
    return os.environ | {"PATH": f"{folder}:{os.environ['PATH']}"}


def progress(count_ns, start_ns=0):
    return "".join(f" Reference value :  {at * 1e-9:.5e}\r" for at in range(start_ns, count_ns + 1))


def test_progress_every_ten_ns_on_standard_error_only(tmp_path, capsys):
    environment = fake_ngspice(tmp_path, "Initial Transient Solution\n" + progress(45) + "\nNo. of Data Rows : 10\n")
    run.simulate(tmp_path, "deck.sp", environment, 45e-9)
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [f"lane: {at:.1f} ns simulated of 45.0" for at in (0, 10, 20, 30, 40)]


def test_a_new_analysis_starts_its_progress_again(tmp_path, capsys):
    environment = fake_ngspice(tmp_path, progress(25, 5) + "\n" + progress(12, 1))
    run.simulate(tmp_path, "deck.sp", environment)
    assert capsys.readouterr().err.splitlines() == [
        "lane: 5.0 ns simulated", "lane: 10.0 ns simulated", "lane: 20.0 ns simulated",
        "lane: 1.0 ns simulated", "lane: 10.0 ns simulated"]


def test_log_holds_both_streams_with_carriage_returns_as_line_ends(tmp_path):
    environment = fake_ngspice(tmp_path, "Circuit: lane\r\n" + progress(2) + "\n", errors="Note: done\n")
    log = run.simulate(tmp_path, "deck.sp", environment)
    expected = ("Circuit: lane\n Reference value :  0.00000e+00\n Reference value :  1.00000e-09\n"
                " Reference value :  2.00000e-09\nNote: done\n")
    assert log == expected
    assert (tmp_path / "deck.log").read_text() == expected


def test_progress_split_across_reads_and_garbled_times():
    class Pieces(io.RawIOBase):
        def __init__(self, parts):
            self.parts = list(parts)

        def read1(self, size=-1):
            return self.parts.pop(0) if self.parts else b""

    stream = Pieces([b" Reference val", b"ue :  1.5e-08\r Reference value :  x\r Reference value :  2.", b"5e-08\r"])
    printed = []
    original = run.model_run.progress
    run.model_run.progress = printed.append
    try:
        text = run.watch(stream, 30e-9)
    finally:
        run.model_run.progress = original
    assert printed == ["lane: 15.0 ns simulated of 30.0", "lane: 25.0 ns simulated of 30.0"]
    assert text.count(b"Reference value") == 3


def test_an_error_in_the_log_still_fails(tmp_path, capsys):
    environment = fake_ngspice(tmp_path, progress(3) + "\nError: no such vector pad\n")
    with pytest.raises(RuntimeError, match="no such vector"):
        run.simulate(tmp_path, "deck.sp", environment)


def test_a_failed_exit_still_fails(tmp_path):
    environment = fake_ngspice(tmp_path, progress(3), status=2)
    with pytest.raises(RuntimeError, match="exit 2"):
        run.simulate(tmp_path, "deck.sp", environment)


def test_model_stage_goes_to_standard_error(capsys):
    run.model_run.progress("model: training on the model")
    assert capsys.readouterr() == ("", "model: training on the model\n")


def test_extraction_names_each_block_run_on_standard_error(tmp_path, monkeypatch, capsys):
    from model import extract

    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "pulse.sp").write_text("* pulse\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "cells.spice").write_text(".subckt pad_esd PAD VDD VSS\n.ends pad_esd\n")
    environment = fake_ngspice(tmp_path, "Total iterations = 5\n")
    monkeypatch.setattr(extract, "DECKS", decks)
    monkeypatch.setattr(extract, "RUNS", [])
    extract.simulate(folder, "pulse.sp", environment, label="pulse full")
    extract.simulate(folder, "pulse.sp", environment)
    assert capsys.readouterr() == ("", "extract: pulse full\nextract: pulse\n")
    assert [entry[0] for entry in extract.RUNS] == ["pulse full", "pulse"]


def test_hand_run_start_up_file_keeps_the_progress_lines(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset numdgt=10\nosdi /x/psp103.osdi\n")
    run.keep_progress(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\nset numdgt=10\nosdi /x/psp103.osdi\n"


def test_missing_start_up_file_fails(tmp_path):
    with pytest.raises(OSError):
        run.keep_progress(tmp_path)
