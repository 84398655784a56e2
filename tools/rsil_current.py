#!/usr/bin/env python3
"""Peak current of every rsil in a run against the kit's rating of 2 mA for each um of width."""
import argparse
import csv
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import ngrun  # noqa: E402

KIT_RESISTORS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib"
RATING_PER_UM = 2e-3
LANE_STOP = 24e-9
DESKEW_CODE = 8
PROBE = "vrsil"
RAW = "rsil_currents.raw"
HALF_LOW = "vhalf half 0 {half_mode*vdd}"


@dataclass
class Line:
    """An rsil instance line of the netlist, in the order met."""
    cell: str
    instance: str


@dataclass
class Placement:
    path: str
    cell: str
    instance: str
    width_um: float
    multiplier: float
    probe: str = ""
    forward_ma: float = float("nan")
    reverse_ma: float = float("nan")
    by_mode: dict = field(default_factory=dict)

    @property
    def peak_ma(self):
        return max(self.forward_ma, self.reverse_ma)

    @property
    def rating_ma(self):
        return RATING_PER_UM * 1e3 * self.width_um * self.multiplier


class MeasureError(RuntimeError):
    pass


class OperatingPointError(MeasureError):
    pass


# netlist rewriting

def logical_lines(text):
    """The physical lines, and (first index, joined text, count) of every line with its continuations."""
    lines = text.split("\n")
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1][1].append(line[1:])
        else:
            joined.append((index, [line]))
    return lines, [(index, " ".join(parts), len(parts)) for index, parts in joined]


def rsil_nodes(line):
    """(name, nodes, rest) of an rsil instance line, or None for any other line."""
    body, _, comment = line.partition("$")
    tokens = body.split()
    if not tokens or tokens[0][0].lower() != "x":
        return None
    positional = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:" or token.startswith("{"):
            break
        positional.append(token)
    if not positional or positional[-1].lower() != "rsil":
        return None
    if len(positional) != 4:
        raise MeasureError(f"rsil line with {len(positional) - 1} nodes, not 3: {line.strip()[:80]}")
    rest = " ".join(tokens[1 + len(positional):])
    return tokens[0], positional[:3], rest + (f" ${comment}" if comment else "")


def probe_text(text, lines, top):
    """The netlist with a probe in front of every rsil; appends an entry to lines for each probe.

    The probe is a 0 V source into terminal 1, so its branch current flows from terminal 1 to 2.
    """
    physical, logical = logical_lines(text)
    out = []
    scopes = []
    for index, line, count in logical:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            scopes.append(words[1].lower())
        elif keyword == ".ends" and scopes:
            scopes.pop()
        found = rsil_nodes(line)
        if not found:
            out += physical[index:index + count]
            continue
        name, (first, second, bulk), rest = found
        number = len(lines)
        lines.append(Line("/".join(scopes) or top, name.lower()))
        out.append(f"{PROBE}{number} {first} rsilprobe{number} 0")
        out.append(f"{name} rsilprobe{number} {second} {bulk} rsil {rest}".rstrip())
    return "\n".join(out)


def probe_deck(folder, deck):
    """Probed body of folder/deck, its analysis lines and the probe table.

    Included files that hold rsil lines are copied into folder with their probes. The control
    section is kept up to its first run, so the analysis is the deck's own.
    """
    text = (folder / deck).read_text()
    body, marker, control = text.partition("\n.control")
    if not marker:
        raise MeasureError(f"{deck} has no .control section")
    analysis = []
    for line in control.split("\n")[1:]:
        if line.strip().lower() == ".endc":
            break
        analysis.append(line)
        if line.strip().lower() == "run":
            break
    else:
        raise MeasureError(f"{deck}: no run in its .control section")

    lines = []
    out = []
    for line in body.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            source = Path(words[1].strip("'\""))
            source = source if source.is_absolute() else folder / source
            if not source.is_file():
                raise MeasureError(f"{deck} includes {words[1]}, which is not there")
            included = source.read_text()
            if any(rsil_nodes(item) for _, item, _ in logical_lines(included)[1]):
                copy = f"probed_{len(lines)}_{source.name}"
                (folder / copy).write_text(probe_text(included, lines, source.stem) + "\n")
                line = f".include {copy}"
        out.append(line)
    body = probe_text("\n".join(out), lines, "top")
    if not lines:
        raise MeasureError(f"{deck} holds no rsil instance")
    return body, analysis, lines


# ngspice passes

def kit_width_offset(path=KIT_RESISTORS):
    """The kit's rsil passes w plus this offset to its device, in m."""
    text = Path(path).read_text()
    subckt = re.search(r"(?ims)^\.subckt\s+rsil\b(.*?)^\.ends", text)
    found = subckt and re.search(r"(?im)^\+?\s*weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)\s*$", subckt.group(1))
    if not found:
        raise MeasureError(f"{path}: no 'weff=w+offset' line in the rsil subcircuit")
    return float(found.group(1))


def simulate(folder, deck, environment):
    from lane import run as lane_run

    try:
        return lane_run.simulate(folder, deck, environment)
    except lane_run.OperatingPointError as error:
        raise OperatingPointError(str(error)) from error
    except RuntimeError as error:
        raise MeasureError(str(error)) from error


def read_listing(log):
    """Devices of the flattened deck: rsil {path: (node 1, node 2, weff, m)} and probes {path: (node 1, node 2)}."""
    devices, probes = {}, {}
    for line in log.split("\n"):
        found = re.match(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$", line)
        if not found:
            continue
        name, rest = found.group(1).lower(), found.group(2)
        words = rest.split()
        if re.search(r"(?:^|:)rmod_rsil$", words[4].lower() if len(words) > 4 else ""):
            values = dict(re.findall(r"\b(w|m)=\s*(\S+)", rest))
            if set(values) != {"w", "m"}:
                raise MeasureError(f"listed rsil device without w or m: {line.strip()[:120]}")
            path = name.split(".", 1)[1].rsplit(".", 1)[0] if name.count(".") >= 2 else None
            if not path:
                raise MeasureError(f"rsil device {name} is not inside an rsil instance")
            # the kit's device takes its nodes as 1, bulk, 2
            devices[path] = (words[0].lower(), words[2].lower(), float(values["w"]), float(values["m"]))
        leaf = name.rsplit(".", 1)[-1]
        if name.startswith("v") and re.fullmatch(rf"{PROBE}\d+", leaf):
            probes[name] = (words[0].lower(), words[1].lower())
    return devices, probes


def placements_of(devices, probes, lines, offset):
    """Each listed rsil paired with the probe in series at its first terminal."""
    if not devices:
        raise MeasureError("the listing holds no rsil device")
    found = []
    by_prefix = {}
    for name, nodes in probes.items():
        # ngspice repeats the source's letter at every level below the first: v.x1.v.x2.vrsil3
        parts = [part for part in name.split(".") if part != "v"]
        prefix = ".".join(parts[:-1])
        by_prefix.setdefault(prefix, []).append((parts[-1], name, nodes))
    for path, (first, second, weff, multiplier) in devices.items():
        prefix, _, instance = path.rpartition(".")
        matches = [(leaf, name) for leaf, name, nodes in by_prefix.get(prefix, [])
                   if lines[int(leaf[len(PROBE):])].instance == instance and nodes[1] == first]
        if len(matches) != 1:
            raise MeasureError(f"rsil {path} has {len(matches)} probes in series at its first terminal, not 1")
        leaf, name = matches[0]
        line = lines[int(leaf[len(PROBE):])]
        width = (weff - offset) * 1e6
        if width <= 0:
            raise MeasureError(f"rsil {path} has a drawn width of {width:g} um")
        found.append(Placement(path, line.cell, line.instance, round(width, 4), multiplier, name))
    return found


def read_raw(path):
    """(names, values) of an ngspice binary raw file of one real analysis; values is points x vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    data = path.read_bytes()
    head, marker, payload = data.partition(b"Binary:\n")
    if not marker:
        raise MeasureError(f"{path} is not a binary raw file")
    header = head.decode("ascii", "replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no vector or point count in its header") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds a complex analysis")
    _, marker, listed = header.partition("\nVariables:\n")
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", listed)
    if not marker:
        raise MeasureError(f"{path}: no list of vectors in its header")
    if len(names) != count or points < 2:
        raise MeasureError(f"{path}: {len(names)} vectors named for {count}, {points} points")
    if len(payload) != 8 * count * points:
        raise MeasureError(f"{path}: {len(payload)} bytes of data for {count} vectors of {points} points")
    values = np.frombuffer(payload, dtype="<f8").reshape(points, count)
    if not np.isfinite(values).all():
        raise MeasureError(f"{path}: a value is not a finite number")
    if np.any(np.diff(values[:, 0]) < 0):
        raise MeasureError(f"{path}: {names[0]} runs backwards")
    return [name.lower() for name in names], values


def peaks(current):
    """(largest current from terminal 1 to 2, largest from 2 to 1), in A, each at least 0."""
    current = np.asarray(current, dtype=float)
    if current.size == 0 or not np.isfinite(current).all():
        raise MeasureError("a probe's current is empty or not finite")
    return max(0.0, current.max()), max(0.0, -current.min())


def measure(folder, deck, environment, label="peak"):
    """Every rsil placement of folder/deck with its peak currents, from two ngspice passes."""
    body, analysis, lines = probe_deck(folder, deck)
    stem = Path(deck).stem
    (folder / f"{stem}_list.sp").write_text(f"{body}\n.control\nlisting e\nquit 0\n.endc\n.end\n")
    devices, probes = read_listing(simulate(folder, f"{stem}_list.sp", environment))
    placements = placements_of(devices, probes, lines, kit_width_offset())

    saves = "\n".join(f".save {placement.probe}#branch" for placement in placements)
    control = "\n".join(analysis + ["set filetype=binary", f"write {RAW}"])
    (folder / RAW).unlink(missing_ok=True)
    (folder / f"{stem}_probe.sp").write_text(f"{body}\n{saves}\n.control\n{control}\n.endc\n.end\n")
    simulate(folder, f"{stem}_probe.sp", environment)
    names, values = read_raw(folder / RAW)
    columns = {name: index for index, name in enumerate(names)}
    for placement in placements:
        column = columns.get(f"i({placement.probe})", columns.get(f"{placement.probe}#branch"))
        if column is None:
            raise MeasureError(f"{RAW} has no current of {placement.probe}")
        forward, reverse = peaks(values[:, column])
        placement.forward_ma, placement.reverse_ma = forward * 1e3, reverse * 1e3
        placement.by_mode = {label: placement.peak_ma}
    return placements


# table

def merge(runs):
    """Placements of several runs of one deck, each with its largest currents over the runs."""
    merged = {}
    for placements in runs:
        paths = {placement.path for placement in placements}
        if merged and paths != set(merged):
            raise MeasureError(f"the runs hold different rsil placements: {sorted(paths ^ set(merged))[:3]}")
        for placement in placements:
            into = merged.setdefault(placement.path, Placement(placement.path, placement.cell, placement.instance,
                                                                placement.width_um, placement.multiplier, placement.probe, 0.0, 0.0))
            into.forward_ma = max(into.forward_ma, placement.forward_ma)
            into.reverse_ma = max(into.reverse_ma, placement.reverse_ma)
            into.by_mode |= placement.by_mode
    return list(merged.values())


def worst_rows(placements):
    """One row for each rsil line and width: the placement with the largest peak, the count, and the
    largest peak of each run over the row's placements."""
    rows = {}
    for placement in placements:
        if not np.isfinite(placement.peak_ma) or not placement.by_mode:
            raise MeasureError(f"rsil {placement.path} has no peak current")
        key = (placement.cell, placement.instance, placement.width_um, placement.multiplier)
        worst, count, modes = rows.get(key, (placement, 0, {}))
        for label, peak in placement.by_mode.items():
            modes[label] = max(modes.get(label, 0.0), peak)
        rows[key] = (placement if placement.peak_ma > worst.peak_ma else worst, count + 1, modes)
    return list(rows.values())


def table(placements, corner):
    rows = worst_rows(placements)
    labels = list(rows[0][2])
    heads = " | ".join(f"{label} at {corner}, mA" for label in labels)
    lines = [
        f"| cell | instance | width, um | placements | worst placement | {heads} | rating, mA | use, % | result |",
        "|---|---|---|---|---|" + "---|" * len(labels) + "---|---|---|",
    ]
    for worst, count, modes in rows:
        if list(modes) != labels:
            raise MeasureError(f"rsil {worst.path} lacks a run")
        use = 100 * worst.peak_ma / worst.rating_ma
        width = f"{worst.width_um:g}" + (f" x {worst.multiplier:g}" if worst.multiplier != 1 else "")
        peaks = " | ".join(f"{modes[label]:.3f}" for label in labels)
        lines.append(f"| {worst.cell} | {worst.instance} | {width} | {count} | {worst.path} | {peaks} "
                     f"| {worst.rating_ma:.2f} | {use:.0f} | {'pass' if worst.peak_ma <= worst.rating_ma else 'over'} |")
    return "\n".join(lines) + "\n"


def write_results(folder, placements, corner):
    labels = list(placements[0].by_mode)
    with open(folder / "rsil_current.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["path", "cell", "instance", "width_um", "m", "forward_ma", "reverse_ma", "peak_ma", "rating_ma"]
                        + [f"{label} peak_ma" for label in labels])
        for placement in placements:
            writer.writerow([placement.path, placement.cell, placement.instance, placement.width_um, placement.multiplier,
                             f"{placement.forward_ma:.5f}", f"{placement.reverse_ma:.5f}", f"{placement.peak_ma:.5f}",
                             f"{placement.rating_ma:.4f}"] + [f"{placement.by_mode[label]:.5f}" for label in labels])
    text = table(placements, corner)
    (folder / "rsil_table.md").write_text(text)
    return text


# decks

def lane_folder(folder, corner, stop, deskew_code, op_ramp, half=False):
    """The lane deck at the corner as lane.run writes it, stopped at stop, in folder."""
    from lane import run as lane_run

    (folder / "header.spice.in").write_text(ngrun.header(corner))
    (folder / "cells.spice.in").write_text(lane_run.netlist_text([]))
    vdd = ngrun.corners()[corner]["vdd"]
    lane_run.prepare(folder, folder / "header.spice.in", folder / "cells.spice.in", vdd, deskew_code, op_ramp=op_ramp, stop=stop)
    if half:
        deck = (folder / "lane.sp").read_text()
        if deck.count(HALF_LOW) != 1:
            raise MeasureError(f"the lane deck does not hold the line '{HALF_LOW}' once")
        (folder / "lane.sp").write_text(deck.replace(HALF_LOW, "vhalf half 0 {vdd}"))
    return "lane.sp"


def measure_lane(folder, corner, stop, deskew_code, environment, half=False):
    """The lane's placements, with the next operating-point ramp of lane.run each time one fails."""
    from lane import run as lane_run

    for ramp in lane_run.OP_RAMPS:
        deck = lane_folder(folder, corner, stop, deskew_code, ramp, half)
        try:
            return measure(folder, deck, environment, "HALF = 1" if half else "full rate")
        except OperatingPointError as error:
            failed = error
            (folder / "lane_probe.log").rename(folder / f"lane_probe-op-{ramp[0] * 1e12:.0f}ps-{ramp[1] * 1e9:.0f}ns.log")
    raise failed


def environment(folder):
    ngrun.spiceinit(folder)
    return os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="fast")
    parser.add_argument("--deck", help="a plain deck instead of the lane, its title line first and its analysis in .control")
    parser.add_argument("--stop", type=float, default=LANE_STOP, help="end of the lane's transient, s")
    parser.add_argument("--deskew-code", type=int, default=DESKEW_CODE)
    parser.add_argument("--modes", default="full,half", help="lane runs: full, half (HALF high on both dies, on the same input clocks) or both")
    parser.add_argument("--dir", help="run folder (default build/run/rsil-CORNER)")
    parser.add_argument("--table", help="also write the markdown table here")
    args = parser.parse_args(argv)
    if args.corner not in ngrun.corners():
        print(f"rsil_current: no corner {args.corner}", file=sys.stderr)
        return 2

    modes = [mode for mode in args.modes.split(",") if mode]
    if not args.deck and (not modes or set(modes) - {"full", "half"}):
        print(f"rsil_current: modes are full and half, not {args.modes}", file=sys.stderr)
        return 2
    name = Path(args.deck).stem if args.deck else "rsil"
    folder = Path(args.dir or ROOT / "build/run" / f"{name}-{args.corner}").resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        if args.deck:
            placements = measure(folder, ngrun.prepare(args.deck, args.corner, folder).name, environment(folder))
        else:
            for mode in modes:
                (folder / mode).mkdir()
            with ThreadPoolExecutor(len(modes)) as pool:
                runs = pool.map(lambda mode: measure_lane(folder / mode, args.corner, args.stop, args.deskew_code,
                                                          environment(folder / mode), mode == "half"), modes)
                placements = merge(list(runs))
        text = write_results(folder, placements, args.corner)
    except (MeasureError, OSError, ValueError) as error:
        print(f"rsil_current: {error}", file=sys.stderr)
        return 1
    if args.table:
        Path(args.table).write_text(text)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    over = [placement for placement in placements if placement.peak_ma > placement.rating_ma]
    worst = max(placements, key=lambda placement: placement.peak_ma / placement.rating_ma)
    sys.stdout.write(text)
    print(f"rsil_placements = {len(placements)}")
    print(f"rsil_over = {len(over)}")
    print(f"worst_use_pct = {100 * worst.peak_ma / worst.rating_ma:.1f} ({worst.path})")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
