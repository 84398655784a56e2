
import numpy as np
import pytest

from lane import eye, prbs
from model import simulate

CASES = simulate.ROOT / "tests/cases"
SELFTEST = [*simulate.MODEL, simulate.ROOT / "model/tb_selftest.sv"]
UI = 400e-12

needs_icarus = pytest.mark.usefixtures("icarus")
needs_verilator = pytest.mark.usefixtures("verilator")


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    return simulate.build(SELFTEST, "tb_selftest", folder, "icarus"), folder


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    return simulate.build(SELFTEST, "tb_selftest", folder, "verilator"), folder


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


@needs_icarus
def test_known_pulse_icarus(icarus):
    runner, folder = icarus
    result = figures(simulate.run(runner, folder, [f"+params={CASES / 'params_known.txt'}"]))
    assert result["full_errors"] == 0 and result["full_bits"] > 2000
    assert result["half_errors"] == 0 and result["half_bits"] > 1000
    assert result["trim_plus_ones"] == 1000 and result["trim_minus_ones"] == 0
    assert result["selftest_failures"] == 0


@needs_verilator
def test_known_pulse_gives_known_eye(verilator):
    runner, folder = verilator
    text = simulate.run(runner, folder, [f"+params={CASES / 'params_known.txt'}", "+pad_dump=pad.txt", "+pad_lane=3"])
    assert figures(text)["selftest_failures"] == 0
    data = np.loadtxt(folder / "pad.txt")
    time, volts = data[:, 0], data[:, 1]
    # the full-rate part: 0.3 V main cursor less 0.05 V of post-cursor on each side
    start = time[0] + 20e-9
    height, width = eye.measure(time, volts, prbs.prbs7(127), UI, start, start + 300 * UI)
    assert height == pytest.approx(0.5, abs=0.005)
    assert width > 0.95


@needs_verilator
def test_verilator_matches_icarus(icarus, verilator):
    plusargs = [f"+params={CASES / 'params_typ.txt'}", "+seed=7"]
    slow = figures(simulate.run(icarus[0], icarus[1], plusargs, "typ.log"))
    fast = figures(simulate.run(verilator[0], verilator[1], plusargs, "typ.log"))
    assert slow == fast
    # the instant follows the code: params_typ.txt spans 161 ps
    assert slow["sampling_offset_code15_ps"] - slow["sampling_offset_code0_ps"] == pytest.approx(161.0, abs=1e-3)


def garble(tmp_path, old, new):
    text = (CASES / "params_known.txt").read_text()
    assert old in text
    path = tmp_path / "params.txt"
    path.write_text(text.replace(old, new, 1))
    return path


@needs_icarus
@pytest.mark.parametrize("old, new, message", [
    ("noise_rms_mv 0", "", "noise_rms_mv is missing"),
    ("rx_gain 2", "rx_gain 2.x", "rx_gain expects a number"),
    ("rx_gain 2", "rx_gian 2", "unknown parameter"),
    ("spu 16", "spu 16\nspu 16", "given twice"),
    ("deskew_ps 0 10", "deskew_ps 10 0", "deskew table falls"),
    ("pulse_agg1 48", "pulse_agg1 49", "expects a number"),
])
def test_bad_parameter_file_fails(icarus, tmp_path, old, new, message):
    runner, _ = icarus
    with pytest.raises(simulate.SimulationError):
        simulate.run(runner, tmp_path, [f"+params={garble(tmp_path, old, new)}"])
    assert message in (tmp_path / "run.log").read_text()


@needs_icarus
def test_missing_parameter_file_fails(icarus, tmp_path):
    runner, _ = icarus
    with pytest.raises(simulate.SimulationError):
        simulate.run(runner, tmp_path, [f"+params={tmp_path / 'none.txt'}"])
    with pytest.raises(simulate.SimulationError):
        simulate.run(runner, tmp_path, [])
