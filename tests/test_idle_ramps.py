import numpy as np
import pytest

from lane import run


def ramp_figures(total, tx):
    return {"power_tx_mw": tx, "power_txc_mw": 0.1, "power_rx_mw": 0.05, "power_rxc_mw": total - tx - 0.15, "power_mw": total}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worst_ramp_gives_the_idle_figures(order):
    low, high = order
    figures = run.idle_figures({low: ramp_figures(0.330, 0.105), high: ramp_figures(0.435, 0.190)})
    assert figures["power_mw"] == pytest.approx(0.435)
    assert figures["power_tx_mw"] == pytest.approx(0.190)
    assert figures[f"power_ramp_{low}_mw"] == pytest.approx(0.330)
    assert figures[f"power_ramp_{high}_mw"] == pytest.approx(0.435)
    assert figures["power_spread_pct"] == pytest.approx(100 * 0.105 / 0.330)


def test_the_spread_is_taken_on_the_lower_figure():
    figures = run.idle_figures({"a": ramp_figures(1.00, 0.3), "b": ramp_figures(1.04, 0.3)})
    assert figures["power_spread_pct"] == pytest.approx(4.0)
    figures = run.idle_figures({"a": ramp_figures(0.5, 0.2), "b": ramp_figures(0.5, 0.2)})
    assert figures["power_spread_pct"] == 0


def test_each_ramp_names_its_own_time():
    figures = run.idle_figures({"a": ramp_figures(0.4, 0.1), "b": ramp_figures(0.4, 0.1)})
    assert figures["op_ramp_a_ns"] == pytest.approx(run.IDLE_RAMPS["a"][1] * 1e9)
    assert figures["op_ramp_b_ns"] == pytest.approx(run.IDLE_RAMPS["b"][1] * 1e9)
    assert figures["op_ramp_a_ns"] != figures["op_ramp_b_ns"]


@pytest.mark.parametrize("powers", [
    {"a": ramp_figures(0.4, 0.1)},
    {"a": ramp_figures(0.4, 0.1), "c": ramp_figures(0.4, 0.1)},
    {"a": ramp_figures(0.4, 0.1), "b": ramp_figures(float("nan"), 0.1)},
    {"a": ramp_figures(0.4, 0.1), "b": ramp_figures(0.0, 0.0)},
])
def test_a_missing_or_garbled_ramp_fails(powers):
    with pytest.raises(ValueError):
        run.idle_figures(powers)


def test_the_ramps_differ():
    (step_a, ramp_a), (step_b, ramp_b) = run.IDLE_RAMPS.values()
    assert ramp_a != ramp_b and min(ramp_a, ramp_b) > 0


def fake_idle(monkeypatch, currents):
    """ngspice stand-in writing constant supply currents, one set for each ramp in turn."""
    decks = []

    def simulate(folder, deck, environment, stop=None):
        decks.append((folder / deck).read_text())
        time = np.linspace(0, run.IDLE_STOP, 401)
        lines = ["time " + " ".join(run.SUPPLIES)]
        lines += [f"{at:.6e} " + " ".join(f"{amperes:.6e}" for amperes in currents[len(decks) - 1]) for at in time]
        (folder / "lane_analog.txt").write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(run, "simulate", simulate)
    monkeypatch.setattr(run, "stimulus", lambda *args, **options: None)
    monkeypatch.setattr(run, "link", lambda folder, *args: folder.mkdir(parents=True, exist_ok=True))
    return decks


def test_run_idle_runs_each_ramp_in_its_own_folder(tmp_path, monkeypatch):
    decks = fake_idle(monkeypatch, [[100e-6, 100e-6, 100e-6, 100e-6], [150e-6, 100e-6, 100e-6, 100e-6]])
    figures = run.run_idle(tmp_path, "h", "n", 1.0, {})
    assert len(decks) == 2
    for deck, (step, ramp) in zip(decks, run.IDLE_RAMPS.values()):
        assert f"optran 1 0 0 {step:.4g} {ramp:.4g} {ramp:.4g}" in deck
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ramp_a", "ramp_b"]
    assert figures["power_ramp_a_mw"] == pytest.approx(0.4, rel=1e-3)
    assert figures["power_ramp_b_mw"] == pytest.approx(0.45, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.45, rel=1e-3)
    assert figures["power_spread_pct"] == pytest.approx(12.5, rel=1e-3)


def test_run_idle_fails_without_a_ramp_output(tmp_path, monkeypatch):
    fake_idle(monkeypatch, [[100e-6] * 4, [100e-6] * 4])
    monkeypatch.setattr(run, "simulate", lambda folder, deck, environment, stop=None: None)
    with pytest.raises(OSError):
        run.run_idle(tmp_path, "h", "n", 1.0, {})
