import re
from pathlib import Path

import pytest

import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/ser8to4.sp"


def measurement():
    text = BENCH.read_text()
    return text[text.index(".tran"):text.index(".endc") + len(".endc")]


def pattern():
    values = re.search(r"compose pattern values ([01 ]+)", BENCH.read_text()).group(1)
    return [int(bit) for bit in values.split()]


def steps(times, values, low=0.0, high=1.2, edge=20e-12):
    points = [f"0 {high if values[0] else low}"]
    for t, old, new in zip(times, values, values[1:]):
        if old != new:
            points.append(f"{t - edge / 2:.5e} {high if old else low} {t + edge / 2:.5e} {high if new else low}")
    return "pwl(" + " ".join(points) + ")"


def deck(late, early, internal_clock=True):
    # CK rises at 3 ns + j 3.2 ns and falls 1.6 ns later. Outputs move 400 ps after each CK edge,
    # rank 1's clock rises 600 ps after that, and the launch latches close 50 ps after each CK rise
    # with D4 to D7 moving 250 ps after it. One output change comes late, another early.
    bits = pattern()
    samples = [5.6e-9 + m * 1.6e-9 for m in range(20)]
    edges = sorted(samples + [s + 0.8e-9 for s in samples])
    lines = [
        "ser8to4 measurement on known edges",
        ".subckt stub",
        f"vshow show_first 0 {steps([3.05e-9 + j * 1.6e-9 for j in range(22)], [(j + 1) % 2 for j in range(23)])}",
        ".ends stub",
        ".subckt clockstub",
        f"vckp ckp 0 {steps(edges, [k % 2 for k in range(len(edges) + 1)]) if internal_clock else '0'}",
        "vckn ckn 0 0.6",
        ".ends clockstub",
        "vsup VDD 0 1.2",
        "rsup VDD 0 8k",
        "vtree VDD_TREE 0 1.2",
        "rtree VDD_TREE 0 400",
        f"vck CK 0 {steps([3e-9 + j * 1.6e-9 for j in range(22)], [j % 2 for j in range(23)])}",
        "xser stub",
    ]
    lines.append("xrank1a clockstub")
    for k in range(4):
        values = [bits[4 * m + k] for m in range(18)]
        times = [5.0e-9 + m * 1.6e-9 for m in range(18)]
        if k == 1:
            times[7] += late
        if k == 2:
            times[9] -= early
        lines.append(f"vo{k}p O{k}_P 0 {steps(times[1:], values)}")
        lines.append(f"vo{k}n O{k}_N 0 {steps(times[1:], [1 - v for v in values])}")
    for name, first in (("R1A", 0), ("R1B", 1)):
        times, values = [], []
        for m in range(18):
            times += [samples[m] + 50e-12, samples[m] + 0.85e-9]
            values += [bits[4 * m + first], bits[4 * m + first + 2]]
        lines.append(f"v{name.lower()}p {name}_P 0 {steps(times, [0] + values)}")
        lines.append(f"v{name.lower()}n {name}_N 0 0.6")
    for k in range(4, 8):
        values = [bits[8 * n + k] for n in range(9)]
        lines.append(f"vd{k} D{k} 0 {steps([3.25e-9 + n * 3.2e-9 for n in range(1, 9)], values)}")
    return "\n".join(lines) + "\n" + measurement() + "\n.end\n"


def run(tmp_path, text):
    return ngspice_run.run(tmp_path, text, "ser8to4_margin.sp")


@pytest.mark.parametrize("late, early", [(100e-12, 50e-12), (30e-12, 200e-12)])
def test_known_margins(tmp_path, late, early):
    failed, figures = run(tmp_path, deck(late, early))
    assert not failed
    assert figures["errors"] == 0
    assert figures["rank1_errors"] == 0
    assert figures["bits"] == 72
    assert figures["setup_ps"] == pytest.approx(600 - late * 1e12, abs=3)
    assert figures["hold_ps"] == pytest.approx(1000 - early * 1e12, abs=3)
    assert figures["clk_to_q_ps"] == pytest.approx(400 + late * 1e12, abs=3)
    assert figures["clk_to_q_min_ps"] == pytest.approx(400 - early * 1e12, abs=3)
    assert figures["in_hold_ps"] == pytest.approx(200, abs=3)
    assert figures["in_setup_ps"] == pytest.approx(3000, abs=3)
    assert figures["ck625tree_ma"] == pytest.approx(3.0, abs=0.01)


def test_missing_rank1_clock_fails(tmp_path):
    failed, _ = run(tmp_path, deck(100e-12, 50e-12, internal_clock=False))
    assert failed
