import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DIES = ("near_top", "far_top")
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
PLATFORM = "ihp-sg13g2"

STAT_CELLS = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$", re.M)
STAT_ROW = re.compile(r"^\s*(\d+)\s+\S+\s+(sg13g2_\w+)\s*$", re.M)
FLIP_FLOP = re.compile(r"^sg13g2_s?df")
CORNER_LINE = re.compile(r"^corner (\S+) setup_slack (\S+) hold_slack (\S+)$", re.M)


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: '{text}' is not a number")
    if value != value or abs(value) > 1e20:
        raise FlowError(f"{what}: {text} is no figure")
    return value


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def synth_counts(text):
    """Cells and flip-flops of the top in Yosys's stat report."""
    totals = STAT_CELLS.findall(text)
    if len(totals) != 1:
        raise FlowError(f"synth_stat: expected one cell total, found {len(totals)}")
    rows = STAT_ROW.findall(text)
    if not rows:
        raise FlowError("synth_stat: no cell rows")
    cells = int(totals[0])
    if sum(int(count) for count, _ in rows) != cells:
        raise FlowError("synth_stat: the cell rows do not add up to the total")
    flip_flops = sum(int(count) for count, name in rows if FLIP_FLOP.match(name))
    return cells, flip_flops


def corner_slacks(text):
    """{corner: (setup, hold)} from corners.tcl's report; both flow corners must be there."""
    found = {}
    for corner, setup, hold in CORNER_LINE.findall(text):
        found[corner] = (number(setup, f"{corner} setup slack"), number(hold, f"{corner} hold slack"))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"corner report: no line for {', '.join(missing)}")
    return found


def worst(slacks):
    """Worst setup and hold over every die and corner."""
    if not slacks:
        raise FlowError("no slack to judge")
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def metric(text, suffix, what):
    """The value of the one metric whose key ends in suffix."""
    try:
        if not isinstance(json.loads(text), dict):
            raise FlowError(f"{what}: the metrics file holds no object")
        pairs = json.loads(text, object_pairs_hook=list)
    except json.JSONDecodeError:
        raise FlowError(f"{what}: the metrics file is not JSON")

    # the router writes a metric again after each antenna repair, and its last value is the result
    found = {key: value for key, value in pairs if key.endswith(suffix)}
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} metrics end in {suffix}")
    return number(*found.values(), what)


class Die:
    def __init__(self, name, work, cores):
        self.name = name
        self.work = work / name
        self.cores = cores
        self.config = ROOT / "flow" / name / "config.mk"
        tail = Path(PLATFORM) / name / "base"
        self.logs = self.work / "logs" / tail
        self.reports = self.work / "reports" / tail
        self.cpu = {}

    def target(self, step):
        return str(self.logs / "6_report.log") if step == "finish" else step

    def run(self, step):
        log = self.work / f"{step}.log"
        self.work.mkdir(parents=True, exist_ok=True)
        command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={self.config}",
                   f"WORK_HOME={self.work}", f"NUM_CORES={self.cores}", self.target(step)]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[step] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if result.returncode:
            raise FlowError(f"{self.name}: {step} failed with exit {result.returncode} ({log})")

    def clean(self):
        subprocess.run(["rm", "-rf", str(self.work)], check=True)

    def figures(self, last):
        cells, flip_flops = synth_counts(read(self.reports / "synth_stat.txt"))
        found = {"cells": cells, "flip_flops": flip_flops}
        if last == "finish":
            final = read(self.logs / "6_report.json")
            found["core_area_um2"] = metric(final, "__design__core__area", f"{self.name} core area")
            route = read(self.logs / "5_2_route.json")
            found["route_drc"] = int(metric(route, "route__drc_errors", f"{self.name} route DRC"))
            found["antenna_nets"] = int(metric(route, "__antenna__violating__nets", f"{self.name} antenna nets"))
            found["slacks"] = corner_slacks(read(self.reports / "6_corners.rpt"))
        elif last in ("place", "cts", "route"):
            found["setup_slack_ns"] = metric(read(self.logs / "3_5_place_dp.json"), "__timing__setup__ws",
                                             f"{self.name} placement setup slack")
        return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flow.run")
    parser.add_argument("--die", action="append", choices=DIES)
    parser.add_argument("--through", choices=STEPS, default="finish")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--keep", action="store_true", help="start from the work folder's results")
    args = parser.parse_args(argv)

    cores = int(subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout)
    steps = STEPS[:STEPS.index(args.through) + 1]
    slacks = []
    violations = 0
    try:
        if "FLOW_HOME" not in os.environ:
            raise FlowError("FLOW_HOME is not set")
        for name in args.die or DIES:
            die = Die(name, args.work.resolve(), cores)
            if not args.keep:
                die.clean()
            for step in steps:
                die.run(step)
                print(f"{name}_cpu_{step}_s = {die.cpu[step]:.1f}", flush=True)
            found = die.figures(args.through)
            print(f"{name}_cells = {found['cells']}")
            print(f"{name}_flip_flops = {found['flip_flops']}")
            if "setup_slack_ns" in found:
                print(f"{name}_place_setup_slack_ns = {found['setup_slack_ns']:.3f}")
            if "slacks" in found:
                print(f"{name}_core_area_um2 = {found['core_area_um2']:.0f}")
                print(f"{name}_route_drc = {found['route_drc']}")
                print(f"{name}_antenna_nets = {found['antenna_nets']}")
                for corner, (setup, hold) in sorted(found["slacks"].items()):
                    print(f"{name}_setup_slack_{corner}_ns = {setup:.3f}")
                    print(f"{name}_hold_slack_{corner}_ns = {hold:.3f}")
                slacks.extend(found["slacks"].values())
                violations += found["route_drc"] + found["antenna_nets"]
            print(f"{name}_cpu_s = {sum(die.cpu.values()):.1f}", flush=True)
        if args.through == "finish":
            setup, hold = worst(slacks)
            print(f"route_violations = {violations}")
            print(f"setup_slack_ns = {setup:.3f}")
            print(f"hold_slack_ns = {hold:.3f}")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
