import re
from pathlib import Path

import pytest

import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
STANDINS = sorted(path.stem for path in (ROOT / "standin").glob("*.spice") if path.stem != "primitives")


def ports(text, name):
    """Ports of one subcircuit, continuation lines joined, parameters left out."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    assert match, f"no subcircuit {name}"
    return [word.upper() for word in match.group(1).split() if "=" not in word and word.lower() != "params:"]


@pytest.mark.parametrize("name", STANDINS)
def test_standin_has_the_cells_ports_in_order(name):
    cell = (ROOT / "cells" / f"{name}.spice").read_text()
    standin = (ROOT / "standin" / f"{name}.spice").read_text()
    assert ports(standin, name) == ports(cell, name)


SER8TO4_DECK = f"""ser8to4 stand-in phases
.include {ROOT}/standin/primitives.spice
.include {ROOT}/standin/ser8to4.spice
vdd VDD 0 1.2
vck CK 0 pulse(0 1.2 1.6n 20p 20p 1.58n 3.2n)
vckb CKB 0 pulse(1.2 0 1.6n 20p 20p 1.58n 3.2n)
vd0 D0 0 pwl(0 0 2.4n 0 2.42n 1.2)
vd4 D4 0 pwl(0 1.2 2.4n 1.2 2.42n 0)
vz Z 0 0
x D0 Z Z Z D4 Z Z Z CK CKB O0_P O0_N O1_P O1_N O2_P O2_N O3_P O3_N VDD 0 ser8to4
.control
tran 5p 7n
let o = v(o0_p) - v(o0_n)
meas tran high_before find o at=2.0n
meas tran low_after find o at=4.0n
meas tran high_after find o at=5.6n
print high_before low_after high_after
.endc
.end
"""


def test_ser8to4_standin_shows_each_half_in_the_cells_phase(tmp_path):
    """CK is high from 1.6 to 3.2 ns and from 4.8 to 6.4 ns. D0 rises and D4 falls at 2.4 ns, while CK
    is high. Through CK high the output shows D4 as it was when CK rose, through CK low the D0 that
    CK's fall kept, and through the next CK high the D4 of the low half before it."""
    failed, figures = ngspice_run.run(tmp_path, SER8TO4_DECK, "ser8to4.sp")
    assert not failed
    assert figures["high_before"] > 1.0
    assert figures["low_after"] > 1.0
    assert figures["high_after"] < -1.0
