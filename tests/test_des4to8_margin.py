from pathlib import Path

import pytest

from lane import prbs
import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/des4to8.sp"

SERIAL = list(range(8))


def measurement():
    text = BENCH.read_text()
    return text[text.index(".tran"):text.index(".endc") + len(".endc")]


def square(first_rise, period, stop=64e-9, low=0.0, high=1.2, edge=20e-12):
    points = [f"0 {low}"]
    t = first_rise
    level = low
    while t < stop:
        new = high if level == low else low
        points.append(f"{t - edge / 2:.5e} {level} {t + edge / 2:.5e} {new}")
        level = new
        t += period / 2
    return "pwl(" + " ".join(points) + ")"


def toggling(times, edge=20e-12):
    points = ["0 0"]
    level = 0.0
    for t in times:
        new = 1.2 - level
        points.append(f"{t - edge / 2:.5e} {level} {t + edge / 2:.5e} {new}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def levels(times, bits, edge=20e-12):
    points = [f"0 {1.2 * bits[0]}"]
    for t, old, new in zip(times, bits, bits[1:]):
        if old != new:
            points.append(f"{t - edge / 2:.5e} {1.2 * old} {t + edge / 2:.5e} {1.2 * new}")
    return "pwl(" + " ".join(points) + ")"


def deck(low_setup, high_setup, des_setup, word_setup, order=SERIAL, clock=True, start=0):
    # CK625r_a rises at 10 ns + k 1.6 ns, the des4to8 phase crosses at 10.2 ns + k 1.6 ns and the word
    # clock rises at 10.4 ns + k 3.2 ns. Every input toggles once a period, each a set time before
    # the edge that closes its latch. One S0 change comes 100 ps late.
    rises = [10e-9 + k * 1.6e-9 for k in range(34)]
    falls = [t + 0.8e-9 for t in rises]
    phases = [10.2e-9 + k * 1.6e-9 for k in range(34)]
    words = [10.4e-9 + k * 3.2e-9 for k in range(20)]
    late = [t - des_setup for t in phases]
    late[12] += 100e-12
    lines = [
        "des4to8 measurement on known edges",
        ".subckt stub",
        f"vph phase_high 0 {square(10.2e-9, 3.2e-9)}",
        ".ends stub",
        "vsup VDD 0 1.2",
        "vdes VDDS 0 1.2",
        "rdes VDDS 0 12k",
        f"vla LA0_P 0 {square(10e-9, 1.6e-9) if clock else '0'}",
        f"vfck FCK 0 {square(10.4e-9, 3.2e-9)}",
        "xdes stub",
        f"vs2 S2B 0 {toggling([t - low_setup for t in rises])}",
        f"vs3 S3B 0 {toggling([t - high_setup for t in falls])}",
        f"vr3 R3 0 {toggling([t - des_setup for t in phases])}",
        f"vr2 R2 0 {toggling([t - des_setup - 50e-12 for t in phases])}",
        f"vs0 S0 0 {toggling(late)}",
        f"vs1 S1 0 {toggling([t - des_setup for t in phases])}",
    ]
    stream = prbs.prbs7(8 * len(words) + start)[start:]
    for register in range(8):
        place = order.index(register)
        bits = [int(stream[8 * n + place]) for n in range(len(words))]
        lines.append(f"vq{register} Q{register} 0 {levels([t - word_setup for t in words], bits)}")
    return "\n".join(lines) + "\n" + measurement() + "\n.end\n"


def run(tmp_path, text):
    return ngspice_run.run(tmp_path, text, "des4to8_margin.sp")


@pytest.mark.parametrize("low_setup, high_setup", [(300e-12, 700e-12), (700e-12, 300e-12)])
def test_known_margins_in_both_orders(tmp_path, low_setup, high_setup):
    failed, figures = run(tmp_path, deck(low_setup, high_setup, 400e-12, 600e-12))
    assert not failed
    assert figures["setup_retime_ps"] == pytest.approx(300, abs=3)
    assert figures["hold_retime_ps"] == pytest.approx(1600 - 700, abs=3)
    # the late S0 change takes 100 ps off one setup, and R2's 50 ps lead off every hold
    assert figures["setup_des_ps"] == pytest.approx(300, abs=3)
    assert figures["hold_des_ps"] == pytest.approx(1600 - 450, abs=3)
    assert figures["setup_word_ps"] == pytest.approx(600, abs=3)
    assert figures["hold_word_ps"] == pytest.approx(3200 - 600, abs=3)
    assert figures["setup_ps"] == pytest.approx(300, abs=3)
    assert figures["hold_ps"] == pytest.approx(900, abs=3)


def test_words_in_order(tmp_path):
    failed, figures = run(tmp_path, deck(300e-12, 300e-12, 400e-12, 600e-12))
    assert not failed
    assert figures["order_errors"] == 0
    assert figures["checked_bits"] == 8 * 13 - 7


def test_words_from_a_later_start(tmp_path):
    failed, figures = run(tmp_path, deck(300e-12, 300e-12, 400e-12, 600e-12, start=3))
    assert not failed
    assert figures["order_errors"] == 0


def test_bits_1_and_2_exchanged_are_counted(tmp_path):
    failed, figures = run(tmp_path, deck(300e-12, 300e-12, 400e-12, 600e-12, order=[0, 2, 1, 3, 4, 6, 5, 7]))
    assert not failed
    assert figures["order_errors"] > 10


def test_garbled_words_are_counted(tmp_path):
    failed, figures = run(tmp_path, deck(300e-12, 300e-12, 400e-12, 600e-12, order=[7, 6, 5, 4, 3, 2, 1, 0]))
    assert not failed
    assert figures["order_errors"] > 10


def test_missing_clock_fails(tmp_path):
    failed, _ = run(tmp_path, deck(300e-12, 700e-12, 400e-12, 600e-12, clock=False))
    assert failed
