import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["benches/deskew.sp", "tests/cases/deskew_split.sp"]
PERIOD = 800e-12
SETTLE = 4.3e-9


def number(text):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def clock_sources(text):
    return {name: points.split() for name, points in re.findall(r"(?m)^(vck[pn]) \S+ 0 PWL\((.*?) r=", text)}


def sweep(text):
    """(stop of the code sweep's transient, td of its two input measures)."""
    loop = text.split("while code < 16", 1)[1].split("\nend\n", 1)[0]
    stop = re.search(r"(?m)^\s*tran \S+ (\S+)", loop).group(1)
    tds = re.findall(r"(?m)^\s*meas tran tin[rf] when vin=0 \S+ td=(\S+)", loop)
    return number(stop), [number(td) for td in tds]


@pytest.mark.parametrize("deck", DECKS)
def test_the_clock_starts_on_one_side(deck):
    sources = clock_sources((ROOT / deck).read_text())
    assert set(sources) == {"vckp", "vckn"}
    assert sources["vckp"][:2] == ["0", "{vcm+va}"]
    assert sources["vckn"][:2] == ["0", "{vcm-va}"]


@pytest.mark.parametrize("deck", DECKS)
def test_the_measured_edges_come_after_the_bias_settles_and_a_period_before_the_end(deck):
    stop, tds = sweep((ROOT / deck).read_text())
    assert len(tds) == 2 and all(td >= SETTLE for td in tds)
    last_edge = max(tds) + 100e-12 + PERIOD / 2
    assert stop >= last_edge + PERIOD


def test_a_balanced_start_an_early_window_or_a_short_run_is_found():
    text = (ROOT / DECKS[0]).read_text()
    balanced = clock_sources(text.replace("PWL(0 {vcm+va}", "PWL(0 {vcm}"))
    assert balanced["vckp"][:2] != ["0", "{vcm+va}"]
    _, tds = sweep(text.replace("td=4.3n", "td=1.5n"))
    assert min(tds) < SETTLE
    stop, tds = sweep(re.sub(r"(?m)^(\s*tran 4p) 5\.8n", r"\1 5.2n", text))
    assert stop < max(tds) + 100e-12 + PERIOD / 2 + PERIOD


def test_a_deck_without_the_sweep_fails():
    with pytest.raises(IndexError):
        sweep("tran 4p 2n\n")
