import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import ngrun  # noqa: E402

# Stand-ins with ideal thresholds: the amplifier's output crosses zero where the input equals the
# raw offset moved by the DAC, one LSB a magnitude step, with a separate LSB for each sign.
STUB = """\
.subckt rx_amp IN_P IN_N OS0 OS1 OS2 OS3 OS4 OS5 Y_P Y_N HALF VBN VDD VSS
bm m VSS v = (v(OS0) > 0.6 ? 1 : 0) + 2*(v(OS1) > 0.6 ? 1 : 0) + 4*(v(OS2) > 0.6 ? 1 : 0) + 8*(v(OS3) > 0.6 ? 1 : 0) + 16*(v(OS4) > 0.6 ? 1 : 0)
bth th VSS v = {raw} + (v(OS5) > 0.6 ? {negative} : -{positive})*v(m)
byp Y_P VSS v = 0.9 + {gain}*tanh(10*(v(IN_P) - v(IN_N) - v(th)))
byn Y_N VSS v = 0.9 - {gain}*tanh(10*(v(IN_P) - v(IN_N) - v(th)))
.ends rx_amp
.subckt offset_dac OS0 OS1 OS2 OS3 OS4 OS5 I_P I_N VBN VDD VSS
rp I_P VSS 1g
rn I_N VSS 1g
.ends offset_dac
.subckt pad_esd PAD VDD VSS
rpad PAD VSS 1g
.ends pad_esd
.subckt bias IREF EN HALF VBN IB VDD VSS
rvbn VBN VSS 10k
rib IB VSS 10k
.ends bias
"""

FIGURES = ["code", "residual_mv", "raw_mv", "trim_pos_mv", "trim_neg_mv", "trim_range_mv"]


def run(tmp_path, raw, positive=2.5e-3, negative=2.5e-3, gain=0.2):
    stub = tmp_path / "stub.spice"
    stub.write_text(STUB.format(raw=raw, positive=positive, negative=negative, gain=gain))
    text = (ROOT / "benches/rxoffset.sp").read_text()
    text = re.sub(r"(?m)^\.include \$ROOT/cells/\S+\n", "", text)
    title, _, body = text.partition("\n")
    deck = tmp_path / "rxoffset.sp"
    deck.write_text(f"{title}\n.include {stub}\n{body}")
    done = ngrun.run(deck, "typ", tmp_path / "run", timeout=300)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, values


def test_positive_offset_takes_a_positive_code(tmp_path):
    done, values = run(tmp_path, 13.7e-3)
    assert done.returncode == 0
    assert values["code"] == 5
    assert values["residual_mv"] == pytest.approx(1.2, abs=0.02)
    assert values["raw_mv"] == pytest.approx(13.7, abs=0.02)
    assert values["trim_range_mv"] == pytest.approx(77.5, abs=0.1)


def test_negative_offset_takes_a_negative_code(tmp_path):
    done, values = run(tmp_path, -13.7e-3)
    assert done.returncode == 0
    assert values["code"] == -5
    assert values["residual_mv"] == pytest.approx(1.2, abs=0.02)
    assert values["raw_mv"] == pytest.approx(13.7, abs=0.02)


@pytest.mark.parametrize("positive, negative", [(2.5e-3, 2.0e-3), (2.0e-3, 2.5e-3)])
def test_range_is_the_smaller_side(tmp_path, positive, negative):
    done, values = run(tmp_path, 3.1e-3, positive, negative)
    assert done.returncode == 0
    assert values["trim_pos_mv"] == pytest.approx(31000 * negative, abs=0.1)
    assert values["trim_neg_mv"] == pytest.approx(31000 * positive, abs=0.1)
    assert values["trim_range_mv"] == pytest.approx(62, abs=0.1)


def test_offset_beyond_the_range_fails(tmp_path):
    done, values = run(tmp_path, 90e-3)
    assert done.returncode != 0
    assert re.search(r"(?m)^Error: offset search", done.stdout)
    assert not set(FIGURES) & set(values)


def test_dead_output_fails(tmp_path):
    done, values = run(tmp_path, 13.7e-3, gain=0)
    assert done.returncode != 0
    assert not set(FIGURES) & set(values)
