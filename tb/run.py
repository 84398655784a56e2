"""The logic bench: near_top and far_top around the slice model in Verilator, and the Icarus reset test.

The model's parameters are model/params/typ.txt, which model/extract.py makes from the present cells
at typ (a test holds it to them). Under signoff the bench runs in $SIGNOFF_DIR, by hand in
build/run/logic; `--standin` swaps the model for the testbench's own stand-in (tb/slice_standin.sv),
which is never signed off.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from model import simulate as model_simulate

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / line.split("/", 1)[1] for line in (ROOT / "rtl/files.f").read_text().split()]
STANDIN = ROOT / "tb/slice_standin.sv"
STANDIN_PARAMS = ROOT / "tb/standin.params"
MODEL_PARAMS = ROOT / "model/params/typ.txt"
CASE_LINE = re.compile(r"^CASE (\S+) (PASS|MISS)(?: (.*))?$")
RESET_LINE = re.compile(r"^reset_unknown_outputs = (\d+)$")

# runs of the bench: name, scenario, plusargs, changes to the parameter file, cases it must report
RUNS = [
    ("main", "main", [], None, [
        "cold_training", "calibration_clock", "register_refusal", "idle_wake", "half_speed",
        "neighbours_stop_start", "random_mode_switches", "realign_random_phase", "word_order_every_slip",
        "lane_switch_interlock"]),
    ("failed_lane", "failed_lane", ["+close_eye=3", "+failed=3"], None, ["failed_lane"]),
    ("offset_unreachable", "offset_unreachable", [], lambda params: {
        "offset_sigma_mv": 60.0 - params["offset_sigma_mv"][0]}, ["offset_unreachable"]),
    ("clock_held_off", "clock_held_off", [], None, ["clock_held_off"]),
    ("eye_shift_plus60", "eye_shift", [], lambda params: {
        "tx_clock_offset_ps": 60.0 - clock_error(params, 8)}, ["eye_shift"]),
    ("eye_shift_minus60", "eye_shift", [], lambda params: {
        "tx_clock_offset_ps": -60.0 - clock_error(params, 8)}, ["eye_shift"]),
    ("far_delay_20ns", "far_delay", ["+far_delay_ns=20"], None, ["far_delay"]),
    ("far_delay_45ns", "far_delay", ["+far_delay_ns=45"], None, ["far_delay"]),
    ("far_delay_70ns", "far_delay", ["+far_delay_ns=70"], None, ["far_delay"]),
]


class BenchError(Exception):
    pass


def read_params(text):
    """Keys of a model parameter file, each with its list of values."""
    params = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0].split()
        if not line:
            continue
        values = []
        for token in line[1:]:
            try:
                values.append(float(token))
            except ValueError:
                values.append(token)
        params[line[0]] = values
    return params


def shifted_params(text, changes):
    """The file with each changed key's single value moved by the given amount."""
    lines, seen = [], set()
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] in changes:
            if len(words) != 2:
                raise BenchError(f"{words[0]} holds {len(words) - 1} values, not one")
            line = f"{words[0]} {float(words[1]) + changes[words[0]]:g}"
            seen.add(words[0])
        lines.append(line)
    missing = set(changes) - seen
    if missing:
        raise BenchError(f"parameter file has no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def clock_error(params, code):
    """Far sampling instant against the eye centre at the latch input at a deskew code, ps, wrapped
    into one UI. The latch input's eye lies latch_centre_ps from the pad's, through the isolated
    bit's delay."""
    try:
        ui = params["ui_ps"][0]
        table = params["deskew_ps"]
        offset = (params["far_clock_ps"][0] - params["far_data_ps"][0] + params["tx_clock_offset_ps"][0]
                  - params["latch_centre_ps"][0])
    except (KeyError, IndexError) as missing:
        raise BenchError(f"parameter file lacks {missing}")
    if len(table) != 16:
        raise BenchError(f"deskew_ps holds {len(table)} values, not 16")
    phase = (offset + table[code] - table[8]) % ui
    return phase - ui if phase > ui / 2 else phase


def eye_centre_code(params):
    """Deskew code whose sampling instant sits nearest the eye centre."""
    return min(range(16), key=lambda code: abs(clock_error(params, code)))


def dac_reach_mv(params):
    """Largest trim of the offset DAC, mV at the input; the stand-in's 2.5 mV steps without a table."""
    table = params.get("dac_mv")
    if table is None:
        return 77.5
    if len(table) != 32:
        raise BenchError(f"dac_mv holds {len(table)} values, not 32")
    return table[31]


def settle_cycles(params, host_ps=6400.0, far_bus_ps=6200.0):
    """Bus cycles that each die holds its divider reset after EN: past its own bias settling, and the
    near die a cycle past the far die, so the far divider is free before the clock starts."""
    try:
        near_ns, far_ns = params["bias_settle_ns_near"][0], params["bias_settle_ns_far"][0]
    except (KeyError, IndexError) as missing:
        raise BenchError(f"parameter file lacks {missing}")
    far = math.ceil(far_ns * 1e3 / far_bus_ps) + 1
    near = max(math.ceil(near_ns * 1e3 / host_ps), math.ceil(far * far_bus_ps / host_ps)) + 1
    if max(near, far) > 63:
        raise BenchError(f"bias settling of {near_ns} and {far_ns} ns is past the 63-cycle register")
    return near, far


def parse_cases(output, expected):
    """Results of one run as (name, passed, reason), in the order expected; BenchError if any is missing."""
    found = {}
    for line in output.splitlines():
        match = CASE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = (match.group(2) == "PASS", match.group(3) or "")
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    return [(name, *found[name]) for name in expected]


def parse_reset(output):
    values = [int(match.group(1)) for match in map(RESET_LINE.match, output.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"reset test printed {len(values)} counts")
    return values[0]


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--standin", action="store_true", help="the testbench's stand-in for the model")
    parser.add_argument("--params", type=Path, help="model parameter file")
    parser.add_argument("--dir", type=Path, help="run folder")
    parser.add_argument("--only", help="comma-separated run names")
    parser.add_argument("--skip", help="comma-separated run names left to another bench")
    # Verilator builds and runs the eighteen cases in about a tenth of Icarus's CPU time; the model's
    # self-test compares the two simulators
    parser.add_argument("--simulator", choices=("icarus", "verilator"), default="verilator",
                        help="simulator of the logic bench; the reset test always runs in Icarus")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = args.dir or ROOT / "build/run/logic"
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp") + (("verilator",) if args.simulator == "verilator" else ()):
        if shutil.which(tool) is None:
            print(f"{tool} is missing", file=sys.stderr)
            return 1

    model_files = [STANDIN] if args.standin else model_simulate.MODEL
    params_file = args.params or (STANDIN_PARAMS if args.standin else MODEL_PARAMS)
    missing = [str(path) for path in [*model_files, params_file] if not path.is_file()]
    if missing:
        print(f"missing: {', '.join(missing)}", file=sys.stderr)
        return 1
    params_text = params_file.read_text()

    runs = RUNS
    names = [name for option in (args.only, args.skip) if option for name in option.split(",")]
    unknown = sorted(set(names) - {entry[0] for entry in RUNS})
    if unknown:
        print(f"no run {', '.join(unknown)}", file=sys.stderr)
        return 1
    if args.only:
        runs = [entry for entry in runs if entry[0] in args.only.split(",")]
    if args.skip:
        runs = [entry for entry in runs if entry[0] not in args.skip.split(",")]

    results, broken = [], []
    try:
        sources = [str(path) for path in RTL + model_files] + [str(ROOT / "tb/logic_tb.sv")]
        try:
            simulate = model_simulate.build(sources, "logic_tb", folder / args.simulator, args.simulator)
        except model_simulate.SimulationError as error:
            raise BenchError(str(error)) from error
        run(["iverilog", "-g2012", "-o", "reset_tb.vvp", "-s", "reset_tb",
             *[str(path) for path in RTL], str(ROOT / "tb/reset_tb.sv")], folder, "build_reset.log")
        reset_unknown = parse_reset(run(["vvp", "-n", "reset_tb.vvp"], folder, "reset.log"))
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    for name, scenario, plusargs, changes, expected in runs:
        try:
            path = (folder / f"{name}.params").resolve()
            text = shifted_params(params_text, changes(read_params(params_text))) if changes else params_text
            path.write_text(text)
            params = read_params(text)
            near, far = settle_cycles(params)
            extra = [f"+reach_mv={dac_reach_mv(params):.3f}", f"+settle_near={near}", f"+settle_far={far}"]
            if scenario == "eye_shift":
                extra.append(f"+expect_code={eye_centre_code(params)}")
            output = run([*simulate, f"+scenario={scenario}", f"+params={path}", "+seed=1", *plusargs, *extra],
                         folder, f"{name}.log")
            for case, passed, reason in parse_cases(output, expected):
                label = name if len(expected) == 1 else case
                results.append((label, passed, reason))
                print(f"case {label}: {'PASS' if passed else 'MISS ' + reason}")
            for line in output.splitlines():
                if line.startswith("wake "):
                    print(line)
        except BenchError as error:
            broken.append(f"{name}: {error}")
            print(f"run {name} broken: {error}", file=sys.stderr)

    print(f"failures = {sum(1 for _, passed, _ in results if not passed)}")
    print(f"cases = {len(results)}")
    print(f"reset_unknown_outputs = {reset_unknown}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
