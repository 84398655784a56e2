import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "channel")]

import ngrun  # noqa: E402
import response  # noqa: E402

UI = 400e-12
RISE = 40e-12
DELAY = 100e-12
CENTRE = DELAY + RISE + (UI - RISE) / 2
POINTS = 8000
WINDOW = 4e-9

# The transient and the inverse FFT of the ac run must agree within 1 % of the pulse peak
# at every sample in the first 4 ns. A factor of 2 or a sign error is off by 50 % or more.
TOLERANCE = 0.01

FIGURES = ["loss_db", "fext_a1_db", "fext_a2_db", "fext_db", "next_a1_db", "next_a2_db", "next_db", "clk_coupling_db"]

STUB = """\
.subckt channel A1N_P A1N_N VN_P VN_N A2N_P A2N_N CKN_P CKN_N A1F_P A1F_N VF_P VF_N A2F_P A2F_N CKF_P CKF_N VSS
R1 A1N_P A1F_P 10
R2 A1N_N A1F_N 10
R3 VN_P VF_P 10
R4 VN_N VF_N 10
R5 A2N_P A2F_P 10
R6 A2N_N A2F_N 10
R7 CKN_P CKF_P 10
R8 CKN_N CKF_N 10
C1 A1F_N VF_P {first}
C2 A2F_P VF_N {second}
C3 A2F_N CKF_P 1f
C4 A2F_P A2F_N 1f
.ends channel
"""


def trapezoid(times):
    knots = [DELAY, DELAY + RISE, DELAY + UI, DELAY + UI + RISE]
    return np.interp(times, knots, [0, 1, 1, 0])


def run_deck(deck, folder):
    done = ngrun.run(deck, "typ", folder, timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log), log[-2000:]
    return done.stdout


# pulse against ac

@pytest.fixture(scope="module")
def pulse_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_pulse")
    run_deck(ROOT / "tests/cases/channel_pulse.sp", folder)
    ac = response.read_table(folder / "channel_ac.txt", ["frequency", "through", "fext"])
    tran = response.read_table(folder / "channel_tran.txt", ["time", "through", "fext"])
    assert len(ac["frequency"]) == 1001 and tran["time"].real[-1] >= WINDOW
    return ac, tran


@pytest.mark.parametrize("name", ["through", "fext"])
def test_pulse_matches_inverse_fft(pulse_run, name):
    ac, tran = pulse_run
    times, expected = response.pulse_from_response(ac["frequency"].real, ac[name], UI, RISE, CENTRE, POINTS)
    inside = times <= WINDOW
    simulated = np.interp(times[inside], tran["time"].real, tran[name].real)
    peak = np.abs(expected[inside]).max()
    assert peak > (0.5 if name == "through" else 0.02)
    assert np.abs(simulated - expected[inside]).max() <= TOLERANCE * peak


# pulse from a known response

# The ideal trapezoid's spectrum is cut at 200 GHz here, which leaves about 0.6 % of ripple at its corners.

def test_flat_response_gives_the_trapezoid():
    frequencies = np.arange(4001) * 50e6
    times, samples = response.pulse_from_response(frequencies, np.ones(4001), UI, RISE, CENTRE, 4 * POINTS)
    inside = times <= WINDOW
    assert np.abs(samples[inside] - trapezoid(times[inside])).max() < 0.01


def test_delay_and_gain_move_the_pulse():
    frequencies = np.arange(4001) * 50e6
    shift = 150e-12
    delayed = 0.5 * np.exp(-2j * np.pi * frequencies * shift)
    times, samples = response.pulse_from_response(frequencies, delayed, UI, RISE, CENTRE, 4 * POINTS)
    inside = times <= WINDOW
    assert np.abs(samples[inside] - 0.5 * trapezoid(times[inside] - shift)).max() < 0.01


def test_frequency_grid_must_start_at_zero():
    with pytest.raises(ValueError):
        response.pulse_from_response(np.arange(1, 11) * 1e9, np.ones(10), UI, RISE, CENTRE, 64)
    with pytest.raises(ValueError):
        response.pulse_from_response(np.array([0, 1e9, 3e9]), np.ones(3), UI, RISE, CENTRE, 64)


# broken ngspice output

def test_missing_output_fails(tmp_path):
    with pytest.raises(OSError):
        response.read_table(tmp_path / "absent.txt", ["time"])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-12 nan\n",
    " time v(a)\n 0 1\n 1e-12 ***\n",
    " time v(a)\n 0 1\n 1e-12\n",
    " time v(b)\n 0 1\n 1e-12 2\n",
])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        response.read_table(path, ["time", "v(a)"])


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        response.read_figures("loss_db = 2.5\nfext_db = oops\n", ["loss_db", "fext_db"])


# the bench on the channel and on a stub

def test_bench_meets_fit(tmp_path):
    figures = response.read_figures(run_deck(ROOT / "benches/channel.sp", tmp_path), FIGURES)
    assert figures["loss_db"] == pytest.approx(2.5, abs=0.05)
    assert figures["fext_db"] == pytest.approx(-26.0, abs=0.1)
    assert figures["clk_coupling_db"] < figures["fext_db"] - 20


@pytest.mark.parametrize("first, second", [("20f", "5f"), ("5f", "20f")])
def test_bench_takes_worse_side(tmp_path, first, second):
    stub = tmp_path / "stub.spice"
    stub.write_text(STUB.format(first=first, second=second))
    text = (ROOT / "benches/channel.sp").read_text()
    include = ".include $ROOT/channel/channel.spice"
    assert text.count(include) == 1
    deck = tmp_path / "channel.sp"
    deck.write_text(text.replace(include, f".include {stub}"))

    figures = response.read_figures(run_deck(deck, tmp_path / "run"), FIGURES)
    worse = "a1" if first == "20f" else "a2"
    better = "a2" if worse == "a1" else "a1"
    assert figures[f"fext_{worse}_db"] > figures[f"fext_{better}_db"] + 6
    assert figures["fext_db"] == pytest.approx(figures[f"fext_{worse}_db"], rel=1e-5)
    assert figures["next_db"] == pytest.approx(max(figures["next_a1_db"], figures["next_a2_db"]), rel=1e-5)
