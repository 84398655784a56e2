import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lane import prbs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gen_bench_bits as bits_file  # noqa: E402

UI = 400e-12
DECKS = list(bits_file.tables())


def seconds(text):
    """A time of the tables: 2580p, 15.260n, 0 or {6*ui-2e-11}."""
    if text.startswith("{"):
        return eval(text.strip("{}"), {}, {"ui": UI})
    scale = {"p": 1e-12, "n": 1e-9}.get(text[-1], 1.0)
    return float(text.rstrip("pn")) * scale


def volts(text):
    return eval(text.strip("{}"), {}, {"vdd": 1.2, "vdd_near": 1.2, "sw": 0.3})


def points(deck, card):
    """(time, volts) of one source in the generated text."""
    text = bits_file.text(deck)
    match = re.search(rf"(?m)^{re.escape(card)} pwl\(\n((?:\+ .*\n)+)", text)
    assert match, f"{card} not in the table of {deck}"
    tokens = " ".join(line[2:] for line in match.group(1).splitlines()).rstrip(")").split()
    return np.array([(seconds(tokens[k]), volts(tokens[k + 1])) for k in range(0, len(tokens), 2)])


def levels(deck, card, times):
    """Bits of one source at the given times, 1 where it stands at its high level."""
    source = next(source for source in bits_file.tables()[deck].sources if source.card == card)
    high, low = volts(source.high), volts(source.low)
    table = points(deck, card)
    return (np.abs(np.interp(times, table[:, 0], table[:, 1]) - high) < 0.5 * abs(high - low)).astype(np.int8)


# committed files
@pytest.mark.parametrize("deck", DECKS)
def test_committed_table_is_the_generators_output(deck):
    assert bits_file.output(deck).read_text() == bits_file.text(deck)


@pytest.mark.parametrize("deck", DECKS)
def test_deck_includes_its_table_and_holds_no_copy(deck):
    text = (ROOT / deck).read_text()
    assert text.count(f".include $ROOT/{bits_file.output(deck).relative_to(ROOT)}") == 1
    for source in bits_file.tables()[deck].sources:
        assert not re.search(rf"(?m)^{re.escape(source.card)} pwl\(", text)


def test_split_demux_deck_sends_the_benchs_bits():
    assert (ROOT / "tests/cases/demux_split.sp").read_text().count(".include $ROOT/benches/demux_bits.spice") == 1


def test_first_line_names_the_generator():
    for deck in DECKS:
        assert bits_file.text(deck).splitlines()[0] == f"* written by benches/gen_bench_bits.py for {deck}, do not edit"


# streams
def test_seeded_stream_sends_the_seed_first():
    stream = bits_file.seeded(20)
    assert stream[:7].tolist() == [1] * 7
    assert np.array_equal(stream[7:], prbs.prbs7(13))


def test_driver_bits_and_first_edge():
    centres = 0.2e-9 + (np.arange(148) + 0.5) * UI
    expected = np.concatenate([np.ones(7, np.int8), prbs.prbs7(141)])
    assert np.array_equal(levels("benches/driver.sp", "vbit BIT 0", centres), expected)
    table = points("benches/driver.sp", "vbit BIT 0")
    assert table[1:3].ravel() == pytest.approx([3000e-12, 1.0, 3040e-12, 0.0])


def test_demux_bits_change_between_bit_centres():
    centres = (np.arange(177) + 0.5) * UI
    assert np.array_equal(levels("benches/demux.sp", "vbits bits 0", centres), prbs.prbs7(177))
    table = points("benches/demux.sp", "vbits bits 0")
    assert table[1:3, 0] == pytest.approx([2.36e-9, 2.44e-9])


@pytest.mark.parametrize("deck, start", [("benches/mux2.sp", 200e-12), ("benches/mux2half.sp", 400e-12)])
def test_mux2_halves_interleave_to_prbs7(deck, start):
    period = 4 * UI if deck.endswith("half.sp") else 2 * UI
    centres = start + (np.arange(80) + 0.5) * period
    stream = np.empty(160, np.int8)
    stream[0::2] = levels(deck, "vd1p d1p_src 0", centres)
    stream[1::2] = levels(deck, "vd2p d2p_src 0", centres)
    assert np.array_equal(stream, prbs.prbs7(160))


@pytest.mark.parametrize("deck, true_leg, complement", [
    ("benches/cml2cmos.sp", "vdata_p data_src_p supply", "vdata_n data_src_n supply"),
    ("benches/farclk.sp", "vdata_p data_p_src 0", "vdata_n data_n_src 0"),
    ("benches/mux2.sp", "vd2p d2p_src 0", "vd2n d2n_src 0"),
    ("benches/muxtree.sp", "vo1p o1p_src 0", "vo1n o1n_src 0"),
])
def test_complement_leg_is_the_inverse(deck, true_leg, complement):
    times = np.linspace(0, 40e-9, 4001)
    first, second = points(deck, true_leg), points(deck, complement)
    top, bottom = first[:, 1].max(), first[:, 1].min()
    assert top > bottom
    assert np.interp(times, second[:, 0], second[:, 1]) == pytest.approx(top + bottom - np.interp(times, first[:, 0], first[:, 1]))


def test_cml2cmos_true_leg_rests_at_vdd_for_a_one():
    table = bits_file.tables()["benches/cml2cmos.sp"]
    assert (table.sources[0].high, table.sources[0].low) == ("0", "-0.55")
    centres = 4e-9 + (np.arange(81) + 0.5) * 1.6e-9
    expected = np.concatenate([np.ones(7, np.int8), prbs.prbs7(74)])
    assert np.array_equal(levels("benches/cml2cmos.sp", "vdata_p data_src_p supply", centres), expected)


def test_muxtree_phases_interleave_to_prbs7():
    centres = 3.7e-9 + (np.arange(24) + 0.5) * 1.6e-9
    stream = np.empty(96, np.int8)
    for phase in range(4):
        stream[phase::4] = levels("benches/muxtree.sp", f"vo{phase}p o{phase}p_src 0", centres)
    assert np.array_equal(stream, prbs.prbs7(96))


def test_ser8to4_words_are_seeded_stream_in_order():
    centres = 1.4e-9 + 3.2e-9 * np.arange(9) + 1.6e-9
    words = np.column_stack([levels("benches/ser8to4.sp", f"vword{k} word_src{k} 0", centres) for k in range(8)])
    expected = np.concatenate([np.ones(7, np.int8), prbs.prbs7(65)]).reshape(9, 8)
    assert np.array_equal(words, expected)


def test_farclk_split_deck_carries_the_benchs_bits():
    times = np.linspace(0, 50e-9, 5001)
    assert np.array_equal(levels("benches/farclk.sp", "vdata_p data_p_src 0", times),
                          levels("tests/cases/farclk_split.sp", "vdata_p data_p_src 0", times))


# command line
def test_unknown_deck_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/gen_bench_bits.py"), "--dir", str(tmp_path), "benches/nodeck.sp"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no table for benches/nodeck.sp" in done.stderr
    assert not list(tmp_path.iterdir())


def test_writes_into_a_given_folder(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches/gen_bench_bits.py"), "--dir", str(tmp_path), "benches/driver.sp"],
                   check=True)
    assert (tmp_path / "driver_bits.spice").read_text() == bits_file.output("benches/driver.sp").read_text()
