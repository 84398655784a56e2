#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted subcircuit into one instance with m, and optionally
move its smallest coupling capacitors to ground."""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def parse_number(text, where="input"):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALES.get(suffix, 1.0)


def format_junction(key, value):
    if key in ("ad", "as"):
        return f"{value / 1e-12:.9g}p"
    return f"{value / 1e-6:.9g}u"


class Mos:
    def __init__(self, name, drain, gate, source, bulk, model, params, index):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.model = model
        self.params = params
        self.index = index

    @property
    def m(self):
        return parse_number(self.params["m"]) if "m" in self.params else 1.0

    @property
    def width(self):
        return parse_number(self.params["w"])

    def group_key(self):
        others = tuple(sorted((key, value.lower()) for key, value in self.params.items()
                              if key not in JUNCTION and key != "m"))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), others)


def split_params(tokens, where):
    params = {}
    for token in tokens:
        if "=" not in token:
            raise MergeError(f"{where}: expected name=value, got {token!r}")
        key, value = token.split("=", 1)
        if not key or not value:
            raise MergeError(f"{where}: empty parameter in {token!r}")
        key = key.lower()
        if key in params:
            raise MergeError(f"{where}: parameter {key} given twice")
        params[key] = value
    return params


def logical_lines(text):
    """Yield (first line number, physical lines) with '+' continuations kept with their line."""
    block, start = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not block:
                raise MergeError(f"line {number}: continuation with nothing before it")
            block.append(line)
            continue
        if block:
            yield start, block
        block, start = [line], number
    if block:
        yield start, block


def join(block):
    return " ".join([block[0]] + [line[1:] for line in block[1:]])


def parse(text):
    """Return the items in order: ('keep', lines) or ('mos', Mos)."""
    items = []
    subckts = ends = 0
    for number, block in logical_lines(text):
        where = f"line {number}"
        line = join(block).strip()
        tokens = line.split()
        if not tokens or line.startswith("*"):
            items.append(("keep", block))
            continue
        first = tokens[0].lower()
        if first == ".subckt":
            if len(tokens) < 2:
                raise MergeError(f"{where}: .subckt without a name")
            subckts += 1
        elif first == ".ends":
            ends += 1
        elif first[0] in "cr":
            if len(tokens) != 4:
                raise MergeError(f"{where}: expected NAME NODE NODE VALUE: {line!r}")
            parse_number(tokens[3], where)
        elif first[0] == "x":
            positional = [token for token in tokens if "=" not in token]
            if positional != tokens[: len(positional)]:
                raise MergeError(f"{where}: node after a parameter: {line!r}")
            if len(positional) < 3:
                raise MergeError(f"{where}: instance without nodes or model: {line!r}")
            params = split_params(tokens[len(positional):], where)
            model = positional[-1]
            if model.lower() in MOS_MODELS:
                if len(positional) != 6:
                    raise MergeError(f"{where}: MOS needs four nodes: {line!r}")
                for key in JUNCTION + ("w",):
                    if key not in params:
                        raise MergeError(f"{where}: {positional[0]} has no {key}")
                for key in JUNCTION + ("w", "m"):
                    if key in params:
                        parse_number(params[key], where)
                items.append(("mos", Mos(positional[0], *positional[1:5], model, params, len(items))))
                continue
        else:
            raise MergeError(f"{where}: cannot parse {line!r}")
        items.append(("keep", block))
    if subckts == 0:
        raise MergeError("no .subckt in the input")
    if subckts != ends:
        raise MergeError(f"{subckts} .subckt lines against {ends} .ends")
    return items


def merge_group(fingers):
    head = fingers[0]
    count = sum(finger.m for finger in fingers)
    totals = dict.fromkeys(JUNCTION, 0.0)
    for finger in fingers:
        flipped = finger.drain != head.drain
        for key in JUNCTION:
            source_key = SWAPPED[key] if flipped else key
            totals[key] += parse_number(finger.params[source_key]) * finger.m
    params = dict(head.params)
    for key in JUNCTION:
        params[key] = format_junction(key, totals[key] / count)
    params["m"] = f"{count:.9g}"
    return Mos(head.name, head.drain, head.gate, head.source, head.bulk, head.model, params, head.index)


def mos_line(mos):
    params = " ".join(f"{key}={value}" for key, value in mos.params.items())
    return f"{mos.name} {mos.drain} {mos.gate} {mos.source} {mos.bulk} {mos.model} {params}"


def totals(devices):
    """Width times m per (model, gate, bulk, drain-source pair), and junction area and perimeter per net."""
    width = defaultdict(float)
    junction = defaultdict(float)
    for mos in devices:
        pair = frozenset((mos.drain, mos.source))
        width[(mos.model, mos.gate, mos.bulk, pair)] += mos.width * mos.m
        for key in JUNCTION:
            net = mos.drain if key in ("ad", "pd") else mos.source
            junction[(mos.model, net, key[0])] += parse_number(mos.params[key]) * mos.m
    return width, junction


def compare(before, after, what):
    for key in set(before) | set(after):
        old, new = before.get(key, 0.0), after.get(key, 0.0)
        if not math.isclose(old, new, rel_tol=1e-6, abs_tol=0.0):
            raise MergeError(f"{what} of {key} changed from {old:.6g} to {new:.6g}")


def capacitor(block):
    tokens = join(block).split()
    if tokens and tokens[0][0] in "cC" and len(tokens) == 4:
        return tokens[1], tokens[2], parse_number(tokens[3])
    return None


def net_totals(capacitors, ground):
    found = defaultdict(float)
    for first, second, value in capacitors:
        for net in (first, second):
            if net != ground:
                found[net] += value
    return found


def reduce_capacitors(items, below, ground):
    """Every coupling capacitor under `below` farads goes to ground at both of its nets, and capacitors
    on the same pair of nets are summed. Each net keeps its total capacitance.

    Returns the new items and the capacitor counts before and after.
    """
    out, before, after = [], 0, 0
    inside, ports, found, place = False, [], [], None
    for kind, item in items:
        if kind == "keep":
            tokens = join(item).split()
            first = tokens[0].lower() if tokens else ""
            if first == ".subckt":
                inside, ports, found, place = True, tokens[2:], [], None
            elif first == ".ends" and inside:
                if found:
                    if ground not in ports:
                        raise MergeError(f"ground net {ground} is not a port of the subcircuit")
                    lines = reduced_lines(found, below, ground)
                    out[place:place] = [("keep", [line]) for line in lines]
                    before, after = before + len(found), after + len(lines)
                inside = False
            elif inside and capacitor(item):
                first_net, second_net, value = capacitor(item)
                if first_net == second_net:
                    raise MergeError(f"capacitor {tokens[0]} has both ends on {first_net}")
                if value < 0:
                    raise MergeError(f"capacitor {tokens[0]} is negative")
                if place is None:
                    place = len(out)
                found.append((first_net, second_net, value))
                continue
        out.append((kind, item))
    return out, before, after


def reduced_lines(capacitors, below, ground):
    coupling, grounded = {}, {}
    for first, second, value in capacitors:
        if ground in (first, second):
            net = second if first == ground else first
            grounded[net] = grounded.get(net, 0.0) + value
        elif value < below:
            for net in (first, second):
                grounded[net] = grounded.get(net, 0.0) + value
        else:
            pair = tuple(sorted((first, second)))
            coupling[pair] = coupling.get(pair, 0.0) + value
    kept = [(first, second, value) for (first, second), value in coupling.items()]
    kept += [(net, ground, value) for net, value in grounded.items()]
    compare(net_totals(capacitors, ground), net_totals(kept, ground), "capacitance")
    return [f"Cr{index} {first} {second} {value:.6g}" for index, (first, second, value) in enumerate(kept)]


def ground_small(text, below, ground="VSS"):
    """Return the netlist text with reduce_capacitors applied, and the capacitor counts before and after."""
    if below <= 0:
        raise MergeError(f"threshold {below:g} is not above zero")
    items, before, after = reduce_capacitors(parse(text), below, ground)
    out = []
    for kind, item in items:
        out.extend(item if kind == "keep" else [mos_line(item)])
    return "\n".join(out) + "\n", before, after


def merge(text):
    """Return the merged netlist text, the finger count and the merged instance count."""
    if not text.strip():
        raise MergeError("empty input")
    items = parse(text)
    fingers = [item for kind, item in items if kind == "mos"]

    groups = defaultdict(list)
    for mos in fingers:
        groups[mos.group_key()].append(mos)
    merged = {group[0].index: merge_group(group) for group in groups.values()}

    out = []
    for index, (kind, item) in enumerate(items):
        if kind == "keep":
            out.extend(item)
        elif index in merged:
            out.append(mos_line(merged[index]))

    width_in, junction_in = totals(fingers)
    width_out, junction_out = totals(merged.values())
    compare(width_in, width_out, "w*m")
    compare(junction_in, junction_out, "junction total")
    return "\n".join(out) + "\n", len(fingers), len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("input", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--ground-below", default="0", help="ground coupling capacitors under this value (0.1f)")
    parser.add_argument("--ground", default="VSS", help="the ground net of the subcircuit")
    args = parser.parse_args(argv)

    try:
        if not args.input.is_file():
            raise MergeError(f"no such file: {args.input}")
        below = parse_number(args.ground_below, "--ground-below")
        if below < 0:
            raise MergeError("--ground-below is negative")
        text, before, after = merge(args.input.read_text())
        if below > 0:
            text, capacitors, reduced = ground_small(text, below, args.ground)
    except MergeError as error:
        print(f"merge_fingers: {args.input}: {error}", file=sys.stderr)
        args.output.unlink(missing_ok=True)
        return 1
    args.output.write_text(text)
    print(f"{args.output}: {before} MOS fingers merged into {after} instances")
    if below > 0:
        print(f"{args.output}: {capacitors} capacitors replaced by {reduced}, coupling under {below:g} F grounded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
