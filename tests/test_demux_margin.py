from pathlib import Path

import pytest

import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/demux.sp"


def control_block():
    text = BENCH.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def pwl(times):
    level = -1
    points = [f"0 {level}"]
    for t in times:
        points.append(f"{t - 5e-12:.4e} {level}")
        level = -level
        points.append(f"{t + 5e-12:.4e} {level}")
    return "pwl(" + " ".join(points) + ")"


def edges(first, step, count=90):
    return [first + k * step for k in range(count)]


def deck(first_offset, even_offset, odd_offset, even_data=True, odd_clock=True, late=150e-12, phase=0.3e-9):
    # Clock edges come every 400 ps in the first stage and every 800 ps in the second. Each data
    # crossing leads its clock edge by the offset, and one even crossing comes late.
    clock_first = edges(10.0e-9, 400e-12, 150)
    clock_even = edges(10.4e-9, 800e-12)
    clock_odd = edges(10.8e-9, 800e-12)
    data_first = [t - first_offset for t in clock_first]
    data_even = [t - even_offset for t in clock_even]
    data_even[40] += late
    data_odd = [t - odd_offset for t in clock_odd]
    lines = [
        "margin measurement on known edges",
        f".param t_ck={phase}",
        "vphase phase 0 pulse(-1 1 {t_ck} 40p 40p 360p 800p)",
        ".subckt stub CK",
        "rckp CK ckp 1",
        "rckn ckn 0 1",
        ".ends stub",
        f"vcf ckf 0 {pwl(clock_first)}",
        "xfirst ckf stub",
        f"vce cke 0 {pwl(clock_even)}",
        "xsecond_e cke stub",
        f"vco cko 0 {pwl(clock_odd) if odd_clock else '-1'}",
        "xsecond_o cko stub",
        f"vrd RD_P 0 {pwl(data_first)}",
        "vrdn RD_N 0 0",
        f"vqe QE_P 0 {pwl(data_even) if even_data else '1'}",
        "vqen QE_N 0 0",
        f"vqo QO_P 0 {pwl(data_odd)}",
        "vqon QO_N 0 0",
        "vamp VDDA 0 1.2",
        "ramp VDDA 0 1k",
        "vrep VDDR 0 1.2",
        "rrep VDDR 0 1k",
        "vdmx VDDD 0 1.2",
        "rdmx VDDD 0 1k",
    ]
    for name in ["QEE", "QEO", "QOE", "QOO"]:
        lines += [f"r{name}p {name}_P 0 1k", f"r{name}n {name}_N 0 1k"]
    lines += [f"rs{k} S{k} 0 1k" for k in range(4)]
    return "\n".join(lines) + "\n" + control_block() + "\n.end\n"


def run(tmp_path, text):
    return ngspice_run.run(tmp_path, text, "margin.sp")


@pytest.mark.parametrize("even_offset, odd_offset", [(250e-12, 600e-12), (600e-12, 250e-12)])
def test_known_margins_in_both_orders(tmp_path, even_offset, odd_offset):
    failed, figures = run(tmp_path, deck(150e-12, even_offset, odd_offset))
    assert not failed
    assert figures["first_setup_ps"] == pytest.approx(150, abs=3)
    assert figures["first_hold_ps"] == pytest.approx(250, abs=3)
    # the late crossing shortens the even cell's setup by 150 ps at one edge only
    assert figures["setup_e_ps"] == pytest.approx(even_offset * 1e12 - 150, abs=3)
    assert figures["hold_e_ps"] == pytest.approx(800 - even_offset * 1e12, abs=3)
    assert figures["setup_o_ps"] == pytest.approx(odd_offset * 1e12, abs=3)
    assert figures["hold_o_ps"] == pytest.approx(800 - odd_offset * 1e12, abs=3)
    setups = [even_offset * 1e12 - 150, odd_offset * 1e12]
    holds = [800 - even_offset * 1e12, 800 - odd_offset * 1e12]
    assert figures["setup_ps"] == pytest.approx(min(setups), abs=3)
    assert figures["hold_ps"] == pytest.approx(min(holds), abs=3)


@pytest.mark.parametrize("first_offset, phase", [(150e-12, 350), (300e-12, 200)])
def test_first_stage_centring(tmp_path, first_offset, phase):
    # crossings 150 ps before the edges want the clock 50 ps later, 300 ps before it 100 ps earlier
    failed, figures = run(tmp_path, deck(first_offset, 250e-12, 600e-12))
    assert not failed
    assert figures["ck_phase_ps"] == pytest.approx(phase, abs=3)


def test_crossing_just_after_the_window_start(tmp_path):
    # an odd crossing 19 ps after 12 ns, where a window that starts there loses it
    failed, figures = run(tmp_path, deck(150e-12, 250e-12, 381e-12))
    assert not failed
    assert figures["setup_o_ps"] == pytest.approx(381, abs=3)
    assert figures["hold_o_ps"] == pytest.approx(419, abs=3)
    assert figures["setup_ps"] == pytest.approx(100, abs=3)
    assert figures["hold_ps"] == pytest.approx(419, abs=3)


def test_crossing_just_after_an_edge_shows_as_a_violation(tmp_path):
    # the late even crossing lands 20 ps after its clock edge
    failed, figures = run(tmp_path, deck(150e-12, 250e-12, 600e-12, late=270e-12))
    assert not failed
    assert figures["setup_e_ps"] == pytest.approx(-20, abs=3)
    assert figures["hold_e_ps"] == pytest.approx(20, abs=3)
    assert figures["setup_ps"] == pytest.approx(-20, abs=3)
    assert figures["hold_ps"] == pytest.approx(20, abs=3)


def test_data_that_never_moves_fails(tmp_path):
    failed, figures = run(tmp_path, deck(150e-12, 250e-12, 600e-12, even_data=False))
    assert failed
    assert "setup_ps" not in figures


def test_missing_clock_fails(tmp_path):
    failed, figures = run(tmp_path, deck(150e-12, 250e-12, 600e-12, odd_clock=False))
    assert failed
    assert "setup_ps" not in figures
