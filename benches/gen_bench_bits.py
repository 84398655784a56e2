#!/usr/bin/env python3
"""Write the PRBS7 sources of the block benches, one include file beside each deck (NAME_bits.spice).

Each source holds its first bit from time zero and changes level for bit k at start + k * period,
on a straight edge that begins before_ps ahead of that instant and ends after_ps past it. A seeded
stream sends the register's seed (seven ones) ahead of the PRBS7 bits, as the cml2cmos, driver and
ser8to4 benches expect. `python benches/gen_bench_bits.py` writes every file again.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import prbs  # noqa: E402


def plain(count):
    return prbs.prbs7(count)


def seeded(count):
    """The seed, seven ones, and then the stream, so bit 7 is the stream's first bit."""
    return np.concatenate([np.ones(7, dtype=np.int8), prbs.prbs7(count - 7)])


def edges(start_ps, period_ps, before_ps, after_ps, unit):
    """Edge times of bit k in ps from start + k * period, written in ns with the given decimals or in ps."""
    if unit == "p":
        write = lambda ps: f"{ps}p"
    else:
        write = lambda ps: f"{ps / 1000:.{unit}f}n"

    def edge(k):
        at = start_ps + k * period_ps
        return write(at - before_ps), write(at + after_ps)
    return edge


def ui_edges(k):
    """Edges 20 ps each side of k * ui, as expressions of the deck's ui parameter."""
    return f"{{{k}*ui-2e-11}}", f"{{{k}*ui+2e-11}}"


@dataclass
class Source:
    card: str
    bits: np.ndarray
    high: str
    low: str


@dataclass
class Table:
    sources: list
    edge: object
    origin: str
    per_line: int
    first_line: int = 0

    def source_text(self, source):
        levels = {1: source.high, 0: source.low}
        pairs = [f"{self.origin} {levels[int(source.bits[0])]}"]
        for k in range(1, source.bits.size):
            old, new = int(source.bits[k - 1]), int(source.bits[k])
            if new != old:
                before, after = self.edge(k)
                pairs += [f"{before} {levels[old]}", f"{after} {levels[new]}"]
        first = self.first_line or self.per_line
        rows = [pairs[:first]] + [pairs[index:index + self.per_line] for index in range(first, len(pairs), self.per_line)]
        return f"{source.card} pwl(\n" + "\n".join("+ " + " ".join(row) for row in rows) + ")\n"


def differential(card_p, card_n, bits, high, low):
    """The true and the complement leg of one stream."""
    return [Source(card_p, bits, high, low), Source(card_n, bits, low, high)]


def halves(stream, high, low):
    """D1 with the even bits and D2 with the odd ones, each as a pair of legs."""
    return (differential("vd1p d1p_src 0", "vd1n d1n_src 0", stream[0::2], high, low)
            + differential("vd2p d2p_src 0", "vd2n d2n_src 0", stream[1::2], high, low))


def tables():
    words = seeded(72)
    phases = plain(96)
    return {
        "benches/cml2cmos.sp": Table(differential("vdata_p data_src_p supply", "vdata_n data_src_n supply", seeded(81), "0", "-0.55"),
                          edges(4000, 1600, 0, 60, 3), "0.000n", 6),
        "benches/demux.sp": Table([Source("vbits bits 0", plain(177), "1", "-1")], edges(0, 400, 40, 40, 3), "0.000n", 8),
        "benches/des4to8.sp": Table([Source("vbits bits 0", plain(177), "1", "-1")], edges(0, 400, 40, 40, 3), "0.000n", 8),
        "benches/des4to8_half.sp": Table([Source("vbits bits 0", plain(140), "1", "-1")], edges(0, 800, 40, 40, 3), "0.000n", 8),
        "benches/driver.sp": Table([Source("vbit BIT 0", seeded(148), "1", "0")], edges(200, 400, 0, 40, "p"), "0p", 10),
        "benches/driver_modes.sp": Table([Source("vbit BIT 0", seeded(40), "1", "0")], edges(200, 800, 0, 40, "p"), "0p", 10),
        "benches/farclk.sp": Table(differential("vdata_p data_p_src 0", "vdata_n data_n_src 0", plain(121), "{vdd}", "{vdd-sw}"),
                        ui_edges, "0", 4, first_line=5),
        "tests/cases/farclk_split.sp": Table(differential("vdata_p data_p_src 0", "vdata_n data_n_src 0", plain(121),
                                                          "{vdd_near}", "{vdd_near-sw}"), ui_edges, "0", 4, first_line=5),
        "benches/mux2.sp": Table(halves(plain(160), "{vdd}", "{vdd-0.55}"), edges(200, 800, 20, 20, "p"), "0p", 6),
        "benches/mux2half.sp": Table(halves(plain(160), "{vdd}", "{vdd-0.55}"), edges(400, 1600, 20, 20, "p"), "0p", 6),
        "benches/muxtree.sp": Table([source for phase in (0, 2, 1, 3) for source in
                          differential(f"vo{phase}p o{phase}p_src 0", f"vo{phase}n o{phase}n_src 0", phases[phase::4], "{vdd}", "0")],
                         edges(3700, 1600, 30, 30, "p"), "0p", 6),
        "benches/ser8to4.sp": Table([Source(f"vword{place} word_src{place} 0", words[place::8], "{vdd}", "0") for place in range(8)],
                         edges(1400, 3200, 0, 50, 2), "0", 6),
    }


def text(deck):
    table = tables()[deck]
    return (f"* written by benches/gen_bench_bits.py for {deck}, do not edit\n"
            + "".join(table.source_text(source) for source in table.sources))


def output(deck):
    """The include file beside the deck, NAME_bits.spice for NAME.sp."""
    return ROOT / Path(deck).with_name(Path(deck).stem + "_bits.spice")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="*", help="decks whose tables to write, every one by default")
    parser.add_argument("--dir", type=Path, help="folder to write into instead of beside each deck")
    args = parser.parse_args()
    decks = args.decks or list(tables())
    unknown = [deck for deck in decks if deck not in tables()]
    if unknown:
        parser.error(f"no table for {', '.join(unknown)}")
    for deck in decks:
        path = args.dir / output(deck).name if args.dir else output(deck)
        path.write_text(text(deck))


if __name__ == "__main__":
    main()
