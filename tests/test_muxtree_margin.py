from pathlib import Path

import pytest

import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/muxtree.sp"


def measurement():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def square(first_rise, period, stop=36e-9, swing=0.3, edge=20e-12):
    points = [f"0 {-swing}"]
    t = first_rise
    level = -swing
    while t < stop:
        points.append(f"{t - edge / 2:.5e} {level} {t + edge / 2:.5e} {-level}")
        level = -level
        t += period / 2
    return "pwl(" + " ".join(points) + ")"


def deck(offset_a, offset_b, buffer_delay, internal_clock=True):
    # I rises at the rank-2 pins at k 800 ps and behind rank 2's buffer buffer_delay later. Each
    # rank-1 output toggles every 800 ps, offset after an I rise, and one r1a change is 60 ps early.
    toggles_a = [0.4e-9 + offset_a + k * 0.8e-9 for k in range(44)]
    toggles_a[20] -= 60e-12
    toggles_b = [0.4e-9 + offset_b + k * 0.8e-9 for k in range(44)]
    lines = [
        "mux tree measurement on known edges",
        ".subckt stub",
        f"vckp ckp 0 {square(0.4e-9 + buffer_delay, 0.8e-9) if internal_clock else '0'}",
        "vckn ckn 0 0",
        ".ends stub",
        f"vil il0_p 0 {square(0.4e-9, 0.8e-9)}",
        "viln il0_n 0 0",
        "xrank2 stub",
        f"vra r1a_p 0 {toggle(toggles_a)}",
        "vran r1a_n 0 0",
        f"vrb r1b_p 0 {toggle(toggles_b)}",
        "vrbn r1b_n 0 0",
    ]
    for name in ("r2", "k0a", "c625"):
        lines += [f"v{name}p {name}_p 0 0", f"v{name}n {name}_n 0 0"]
    lines += ["vtree VDDT 0 1.2", "rtree VDDT 0 400"]
    return "\n".join(lines) + "\n" + measurement() + "\n.end\n"


def toggle(times, swing=0.3, edge=20e-12):
    points = [f"0 {-swing}"]
    level = -swing
    for t in times:
        points.append(f"{t - edge / 2:.5e} {level} {t + edge / 2:.5e} {-level}")
        level = -level
    return "pwl(" + " ".join(points) + ")"


def run(tmp_path, text):
    return ngspice_run.run(tmp_path, text, "muxtree_margin.sp")


@pytest.mark.parametrize("offset_a, offset_b", [(300e-12, 500e-12), (500e-12, 300e-12)])
def test_known_margins_in_both_orders(tmp_path, offset_a, offset_b):
    failed, figures = run(tmp_path, deck(offset_a, offset_b, 50e-12))
    assert not failed
    early = min(offset_a - 60e-12, offset_b) * 1e12
    late = max(offset_a, offset_b) * 1e12
    assert figures["hold_pin_ps"] == pytest.approx(early, abs=3)
    assert figures["setup_pin_ps"] == pytest.approx(800 - late, abs=3)
    assert figures["hold_ps"] == pytest.approx(early - 50, abs=3)
    assert figures["setup_ps"] == pytest.approx(800 - late + 50, abs=3)
    assert figures["rank1_delay_min_ps"] == pytest.approx(early, abs=3)
    assert figures["rank1_delay_max_ps"] == pytest.approx(late, abs=3)
    assert figures["rank2_ckbuf_delay_ps"] == pytest.approx(50, abs=3)
    assert figures["ck625tree_ma"] == pytest.approx(3.0, abs=0.01)


def test_missing_internal_clock_fails(tmp_path):
    failed, _ = run(tmp_path, deck(300e-12, 500e-12, 50e-12, internal_clock=False))
    assert failed
