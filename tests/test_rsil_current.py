import csv
from pathlib import Path

import numpy as np
import pytest

from tools import rsil_current
from tools.rsil_current import MeasureError, Placement

CASE = Path(__file__).resolve().parent / "cases/rsil_known.sp"


def run_case(tmp_path, text):
    deck = tmp_path / "rsil_known.sp"
    deck.write_text(text)
    code = rsil_current.main(["--deck", str(deck), "--corner", "fast", "--dir", str(tmp_path / "run")])
    if code:
        return code, None, None
    with open(tmp_path / "run/rsil_current.csv") as handle:
        rows = {row["path"]: row for row in csv.DictReader(handle)}
    return code, rows, (tmp_path / "run/rsil_table.md").read_text()


def table_row(table, instance):
    rows = [line.split("|")[1:-1] for line in table.splitlines() if line.startswith(f"| pair | {instance} ")]
    assert len(rows) == 1
    return [cell.strip() for cell in rows[0]]


def test_known_currents_widths_and_ratings(tmp_path):
    code, rows, table = run_case(tmp_path, CASE.read_text())
    assert code == 0 and set(rows) == {"x1.xa", "x1.xb", "x2.xa", "x2.xb"}
    for path, forward, reverse in (("x1.xa", 1.2, 0.5), ("x1.xb", 1.2, 0.5), ("x2.xa", 0.6, 0.25)):
        assert float(rows[path]["forward_ma"]) == pytest.approx(forward, rel=0.03)
        assert float(rows[path]["reverse_ma"]) == pytest.approx(reverse, rel=0.03)
        assert float(rows[path]["peak_ma"]) == pytest.approx(forward, rel=0.03)
    assert float(rows["x1.xa"]["width_um"]) == 0.5 and float(rows["x1.xb"]["width_um"]) == 1.5
    assert float(rows["x1.xa"]["rating_ma"]) == 1.0 and float(rows["x1.xb"]["rating_ma"]) == 3.0
    assert table_row(table, "xa") == ["pair", "xa", "0.5", "2", "x1.xa", "1.200", "1.00", "120", "over"]
    assert table_row(table, "xb") == ["pair", "xb", "1.5", "2", "x1.xb", "1.200", "3.00", "40", "pass"]


def test_worst_placement_in_both_orders(tmp_path):
    code, rows, table = run_case(tmp_path, CASE.read_text().replace(".param ione=1.2m itwo=0.6m", ".param ione=0.6m itwo=1.2m"))
    assert code == 0
    assert float(rows["x2.xa"]["peak_ma"]) == pytest.approx(1.2, rel=0.03)
    assert table_row(table, "xa")[4:6] == ["x2.xa", "1.200"]


def test_swapped_terminals_swap_the_directions(tmp_path):
    code, rows, _ = run_case(tmp_path, CASE.read_text().replace("xa a m vss rsil", "xa m a vss rsil"))
    assert code == 0
    assert float(rows["x1.xa"]["forward_ma"]) == pytest.approx(0.5, rel=0.03)
    assert float(rows["x1.xa"]["reverse_ma"]) == pytest.approx(1.2, rel=0.03)
    assert float(rows["x1.xb"]["forward_ma"]) == pytest.approx(1.2, rel=0.03)


@pytest.mark.parametrize("old, new", [
    ("x2 n2 0 0 pair", "x2 n2 0 0 nopair"),
    ("xa a m vss rsil w=0.5u l=20u\nxb m b vss rsil w=1.5u l=20u\n", ""),
    (".control\nrun\n.endc\n", ""),
    (".control\nrun\n", ".control\n"),
    ("xa a m vss rsil", "xa a m rsil"),
])
def test_garbled_decks_fail(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    code, _, _ = run_case(tmp_path, text.replace(old, new))
    assert code == 1


def test_missing_deck_fails(tmp_path):
    assert rsil_current.main(["--deck", str(tmp_path / "none.sp"), "--dir", str(tmp_path / "run")]) == 1


def test_probe_goes_in_front_of_terminal_one():
    lines = []
    text = rsil_current.probe_text(".subckt c a b vss\nxr a\n+ b vss rsil w=1u l=5u $ note\n.ends c", lines, "top")
    assert text.split("\n")[1:3] == ["vrsil0 a rsilprobe0 0", "xr rsilprobe0 b vss rsil w=1u l=5u $ note"]
    assert lines == [rsil_current.Line("c", "xr")]


def test_peaks_known_answer():
    forward, reverse = rsil_current.peaks([0, 1e-3, 0.2e-3, -0.5e-3, 0])
    assert (forward, reverse) == (1e-3, 0.5e-3)
    assert rsil_current.peaks([0.1e-3, 0.3e-3]) == (0.3e-3, 0.0)
    with pytest.raises(MeasureError):
        rsil_current.peaks([0, float("nan")])
    with pytest.raises(MeasureError):
        rsil_current.peaks([])


def placement(path, peak, width=0.5, label="peak"):
    return Placement(path, "cell", "xr", width, 1.0, forward_ma=peak, reverse_ma=peak / 2, by_mode={label: peak})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_rows_pick_the_largest_in_both_orders(order):
    placements = [placement("x1.xr", 0.4), placement("x2.xr", 0.9), placement("x3.xr", 0.7)][::order]
    [(worst, count, modes)] = rsil_current.worst_rows(placements)
    assert worst.path == "x2.xr" and count == 3 and modes == {"peak": 0.9}


def test_rows_split_by_width_and_rating_scales_with_width_and_m():
    rows = rsil_current.worst_rows([placement("x1.xr", 0.4), placement("x2.xr", 0.9, width=1.0)])
    assert [worst.path for worst, _, _ in rows] == ["x1.xr", "x2.xr"]
    assert Placement("x", "c", "xr", 0.75, 2.0).rating_ma == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_merged_runs_keep_each_run_and_the_largest(order):
    full = [placement("x1.xr", 0.9, label="full"), placement("x2.xr", 0.3, label="full")]
    half = [placement("x1.xr", 0.4, label="half"), placement("x2.xr", 0.6, label="half")]
    merged = {item.path: item for item in rsil_current.merge([full, half][::order])}
    assert merged["x1.xr"].peak_ma == 0.9 and merged["x2.xr"].peak_ma == 0.6
    assert merged["x2.xr"].by_mode == {"full": 0.3, "half": 0.6}
    text = rsil_current.table(list(merged.values()), "fast")
    row = [cell.strip() for cell in text.splitlines()[2].split("|")[1:-1]]
    labels = ["full", "half"][::order]
    assert text.splitlines()[0].count(" at fast, mA") == 2 and text.splitlines()[0].index(labels[0]) < text.splitlines()[0].index(labels[1])
    assert row[4] == "x1.xr" and row[5:7] == [f"{0.9 if label == 'full' else 0.6:.3f}" for label in labels]


def test_runs_with_different_placements_fail():
    with pytest.raises(MeasureError):
        rsil_current.merge([[placement("x1.xr", 0.9)], [placement("x2.xr", 0.9)]])


def test_missing_peak_fails():
    with pytest.raises(MeasureError):
        rsil_current.worst_rows([Placement("x1.xr", "cell", "xr", 0.5, 1.0)])


LISTING = """\
  1882 : v.x1.vrsil0 n1 x1.rsilprobe0 0
  1139 : n.x1.xa.nr1 x1.rsilprobe0 0 x1.m x1.xa.dt x1.xa:rmod_rsil l=    2e-05     w=    5.1e-07     m=    1e+00
  1882 : v.x1.v.x2.vrsil1 x1.p x1.x2.rsilprobe1 0
  1139 : n.x1.x2.xb.nr1 x1.x2.rsilprobe1 0 0 x1.x2.xb.dt x1.x2.xb:rmod_rsil l=    2e-05     w=    1.01e-06     m=    2e+00
"""


def test_listing_pairs_every_rsil_with_its_probe():
    lines = [rsil_current.Line("pair", "xa"), rsil_current.Line("inner", "xb")]
    devices, probes = rsil_current.read_listing(LISTING)
    found = rsil_current.placements_of(devices, probes, lines, 0.01e-6)
    assert [(item.path, item.cell, item.width_um, item.multiplier, item.probe) for item in found] == [
        ("x1.xa", "pair", 0.5, 1.0, "v.x1.vrsil0"), ("x1.x2.xb", "inner", 1.0, 2.0, "v.x1.v.x2.vrsil1")]


@pytest.mark.parametrize("listing", [
    LISTING.replace("v.x1.vrsil0 n1 x1.rsilprobe0", "v.x1.vrsil0 n1 x1.elsewhere"),
    "\n".join(LISTING.splitlines()[1:]),
    LISTING.replace("w=    5.1e-07", ""),
    "",
])
def test_unprobed_or_garbled_listing_fails(listing):
    lines = [rsil_current.Line("pair", "xa"), rsil_current.Line("inner", "xb")]
    with pytest.raises(MeasureError):
        devices, probes = rsil_current.read_listing(listing)
        rsil_current.placements_of(devices, probes, lines, 0.01e-6)


def raw_bytes(names, values, points=None):
    head = [f"Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {points or len(values)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'current'}" for index, name in enumerate(names)]
    return ("\n".join(head) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes()


def test_raw_reader_known_values(tmp_path):
    path = tmp_path / "r.raw"
    path.write_bytes(raw_bytes(["time", "i(v.x1.vrsil0)"], [[0, 1e-3], [1e-9, -2e-3]]))
    names, values = rsil_current.read_raw(path)
    assert names == ["time", "i(v.x1.vrsil0)"] and values[:, 1].tolist() == [1e-3, -2e-3]


@pytest.mark.parametrize("content", [
    raw_bytes(["time", "i(v1)"], [[0, 1], [1, 2]])[:-8],
    raw_bytes(["time", "i(v1)"], [[0, 1], [1, 2]], points=3),
    raw_bytes(["time", "i(v1)"], [[0, 1], [1, float("nan")]]),
    raw_bytes(["time", "i(v1)"], [[1, 1], [0, 2]]),
    b"Title: t\nNo. Variables: 2\n",
    b"",
])
def test_garbled_raw_fails(tmp_path, content):
    path = tmp_path / "r.raw"
    path.write_bytes(content)
    with pytest.raises(MeasureError):
        rsil_current.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        rsil_current.read_raw(tmp_path / "none.raw")


def test_kit_width_offset(tmp_path):
    assert rsil_current.kit_width_offset() == pytest.approx(0.01e-6)
    path = tmp_path / "resistors.lib"
    path.write_text(".subckt rsil 1 2 bn\n.param w=0.5e-6\n+weff=w*2\n.ends rsil\n")
    with pytest.raises(MeasureError):
        rsil_current.kit_width_offset(path)
