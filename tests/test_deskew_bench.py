import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["benches/deskew.sp", "tests/cases/deskew_split.sp"]
PERIOD = 800e-12
SETTLE = 4.3e-9
CHANGE_SETTLE = 1.5e-9


def number(text):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def clock_sources(text):
    return {name: points.split() for name, points in re.findall(r"(?m)^(vck[pn]) \S+ 0 PWL\((.*?) r=", text)}


def code_bits(text):
    """PULSE (delay, rise, fall, width, period) of DS0 to DS3, in s."""
    found = dict(re.findall(r"(?m)^vds(\d) DS\d 0 PULSE\(0 \{vdd\} (.*?)\)", text))
    if sorted(found) != ["0", "1", "2", "3"]:
        raise ValueError(f"code sources {sorted(found)}, not DS0 to DS3")
    return [[number(value) for value in found[str(bit)].split()] for bit in range(4)]


def bit_at(pulse, time):
    """1 or 0 on the pulse's flat parts, None on its edges."""
    delay, rise, fall, width, period = pulse
    if time < delay:
        return 0
    phase = (time - delay) % period
    if phase < rise or rise + width <= phase < rise + width + fall:
        return None
    return 1 if phase < rise + width else 0


def sweep(text):
    """(stop of the code sweep's transient, start of each code's window as a function of code)."""
    control = text.split(".control", 1)[1]
    stop = number(re.search(r"(?m)^tran \S+ (\S+) 0 \S+$", control).group(1))
    start, hold = re.search(r"(?m)^\s*let window = (\S+) \+ (\S+)\*code$", control).groups()
    return stop, lambda code: float(start) + float(hold) * code


def held_codes(text, before=0.0):
    """The codes read every 10 ps from before each window's falling input edge to a period after its
    rising one."""
    bits = code_bits(text)
    _, window = sweep(text)
    codes = []
    for code in range(16):
        falling = window(code) + 100e-12
        seen = set()
        for time in np.arange(falling - before, falling + PERIOD / 2 + PERIOD + 1e-15, 10e-12):
            values = [bit_at(pulse, time) for pulse in bits]
            seen.add(None if None in values else sum(value << bit for bit, value in enumerate(values)))
        codes.append(seen)
    return codes


@pytest.mark.parametrize("deck", DECKS)
def test_the_clock_starts_on_one_side(deck):
    sources = clock_sources((ROOT / deck).read_text())
    assert set(sources) == {"vckp", "vckn"}
    assert sources["vckp"][:2] == ["0", "{vcm+va}"]
    assert sources["vckn"][:2] == ["0", "{vcm-va}"]


@pytest.mark.parametrize("deck", DECKS)
def test_each_code_holds_while_its_edges_can_be_in_the_deskew_and_settles_first(deck):
    text = (ROOT / deck).read_text()
    assert held_codes(text) == [{code} for code in range(16)]
    assert held_codes(text, CHANGE_SETTLE)[1:] == [{code} for code in range(1, 16)]
    stop, window = sweep(text)
    assert window(0) >= SETTLE
    assert stop >= window(15) + 100e-12 + PERIOD / 2 + PERIOD


def test_a_code_change_near_a_measured_edge_or_a_short_run_is_found():
    text = (ROOT / DECKS[0]).read_text()
    early = text.replace("PULSE(0 {vdd} 5.69n", "PULSE(0 {vdd} 5.49n")
    assert held_codes(early)[0] != {0}
    shifted = text.replace("let window = 4.3e-9 +", "let window = 4.7e-9 +")
    assert held_codes(shifted) != [{code} for code in range(16)]
    late = text.replace("PULSE(0 {vdd} 5.69n", "PULSE(0 {vdd} 6.69n")
    assert held_codes(late, CHANGE_SETTLE)[1] != {1}
    short = re.sub(r"(?m)^tran 4p 53\.7n", "tran 4p 53.0n", text)
    stop, window = sweep(short)
    assert stop < window(15) + 100e-12 + PERIOD / 2 + PERIOD


def test_the_pulse_reads_flat_parts_and_edges():
    pulse = [1e-9, 20e-12, 20e-12, 1.58e-9, 3.2e-9]
    assert bit_at(pulse, 0.5e-9) == 0
    assert bit_at(pulse, 1.01e-9) is None
    assert bit_at(pulse, 1.5e-9) == 1
    assert bit_at(pulse, 2.61e-9) is None
    assert bit_at(pulse, 3.0e-9) == 0
    assert bit_at(pulse, 4.5e-9) == 1


def test_a_deck_without_code_sources_or_a_sweep_fails():
    with pytest.raises(ValueError):
        code_bits("vds0 DS0 0 0\n")
    with pytest.raises(AttributeError):
        sweep(".control\ntran 4p 2n\n")
