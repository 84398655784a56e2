#!/usr/bin/env python3
"""Run the block benches once at corners that cross the locked ones, outside CI.

Each run goes into build/run/crossed/BENCH-CORNER, and every result is kept in
build/crossed/results.json and tabled in build/crossed/results.md.
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
RESULTS = ROOT / "build/crossed"
RUNS = ROOT / "build/run/crossed"
PYTHON = sys.executable
LOCKED = ngrun.corners

# the far die's supply is vdd, the near die's (the line's source) vdd_near
CORNERS = [
    {"name": "ff_low_hot", "process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"iref_scale": 1.1}, "about": "fast transistors and passives at the low supply, hot"},
    {"name": "ss_bcs", "process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"iref_scale": 1.1}, "about": "slow transistors with fast passives, the slow corner's supply and temperature"},
    {"name": "ff_wcs", "process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"iref_scale": 0.9}, "about": "fast transistors with slow passives, the fast corner's supply and temperature"},
    {"name": "sf", "process": "sf", "vdd": 1.14, "temp": 125, "res": "typ", "cap": "typ", "hbt": "typ",
     "params": {"iref_scale": 1.0}, "about": "slow NMOS, fast PMOS, low supply, hot"},
    {"name": "fs", "process": "fs", "vdd": 1.14, "temp": 125, "res": "typ", "cap": "typ", "hbt": "typ",
     "params": {"iref_scale": 1.0}, "about": "fast NMOS, slow PMOS, low supply, hot"},
    {"name": "split_hl_slow_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"iref_scale": 0.9, "vdd_near": 1.26}, "about": "slow_cold, near die 1.26 V, far die 1.14 V"},
    {"name": "split_lh_slow_cold", "process": "ss", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"iref_scale": 0.9, "vdd_near": 1.14}, "about": "slow_cold, near die 1.14 V, far die 1.26 V"},
    {"name": "split_hl_fast_hot", "process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"iref_scale": 1.1, "vdd_near": 1.26}, "about": "fast_hot, near die 1.26 V, far die 1.14 V"},
    {"name": "split_lh_fast_hot", "process": "ff", "vdd": 1.26, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"iref_scale": 1.1, "vdd_near": 1.14}, "about": "fast_hot, near die 1.14 V, far die 1.26 V"},
    {"name": "ss_high_cold", "process": "ss", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"iref_scale": 0.9}, "only": ["deskew"], "about": "split_lh_slow_cold with both dies at 1.26 V"},
]
SINGLE = [corner["name"] for corner in CORNERS if "vdd_near" not in corner["params"] and "only" not in corner]
SPLIT = [corner["name"] for corner in CORNERS if "vdd_near" in corner["params"]]


def table():
    """The locked corners and the crossed ones, every crossed corner with its vdd_near."""
    merged = LOCKED()
    for corner in CORNERS:
        if corner["name"] in merged:
            raise ValueError(f"crossed corner {corner['name']} shadows a locked one")
        entry = {key: value for key, value in corner.items() if key not in ("about", "only")}
        entry["params"] = {"vdd_near": corner["vdd"]} | corner["params"]
        merged[corner["name"]] = entry
    return merged


DESERIALISER = ("lane.deserialiser", "des4to8_far.txt")

# farclk picks its own best code, so at the crossed corners it shows only that the range reaches the
# centre; the sign-off rows read the codes that training chose
CENTRING = [
    ("code", ">=", 2, "bench"), ("code", "<=", 13, "bench"),
    ("offset_ps", ">=", -20, "bench"), ("offset_ps", "<=", 20, "bench"),
    ("code_half", ">=", 2, "bench"), ("code_half", "<=", 13, "bench"),
    ("offset_half_ps", ">=", -20, "bench"), ("offset_half_ps", "<=", 20, "bench")]

# checks: (figure, operator, limit, basis); "row" is a spec row of the sign-off configuration, "bench" the bench's own sense
BENCHES = {
    "bias": {"deck": "benches/bias.sp", "checks": [
        ("settle_powerup_ns", "<=", 30, "bench"), ("settle_far_powerup_ns", "<=", 30, "bench")]
        + [(f"settle{die}{branch}{mode}_ns", "<=", 30, f"row bias_settle{die}{branch}{mode}")
           for die in ("", "_far") for branch in ("", "_lane") for mode in ("", "_half")]
        + [("overshoot_noload_pct", "<=", 10, "row bias_light_load")]},
    "latch_tail": {"deck": "benches/latch_tail.sp", "post": "latch", "checks": [
        ("q_swing_vppd", ">=", 0.5, "bench")]},
    "mux2": {"deck": "benches/mux2.sp", "post": ("lane.bitcheck", "mux2_out.txt", "--ui", "4e-10"), "checks": [
        ("errors", "<=", 0, "bench"), ("bits", ">=", 127, "bench")]},
    "mux2half": {"deck": "benches/mux2half.sp", "post": ("lane.bitcheck", "mux2half_out.txt", "--ui", "8e-10"), "checks": [
        ("errors", "<=", 0, "row mux2_half"), ("bits", ">=", 127, "row mux2_half_bits")]},
    "div2": {"deck": "benches/div2.sp", "checks": [
        ("fout_mhz", ">=", 618.75, "bench"), ("fout_mhz", "<=", 631.25, "bench"),
        ("selfosc_rst_mhz", "<=", 0, "bench")]},
    "driver": {"deck": "benches/driver.sp", "checks": [("swing_mvppd", ">=", 500, "row driver_swing")]},
    "driver_modes": {"deck": "benches/driver_modes.sp", "checks": [("half_swing_mvppd", ">", 0, "bench")]},
    "pad": {"deck": "benches/pad.sp", "checks": [("pad_ff", ">", 0, "bench")]},
    "clktree": {"deck": "benches/clktree.sp", "checks": [("skew_ps", "<", 1e12, "bench")]},
    "cml2cmos": {"deck": "benches/cml2cmos.sp", "checks": [
        ("errors", "<=", 0, "bench"), ("bits", ">=", 80, "bench"),
        ("duty_pct", ">=", 40, "bench"), ("duty_pct", "<=", 60, "bench")]},
    "rxamp": {"deck": "benches/rxamp.sp", "checks": [("gain_db", ">", 0, "bench"), ("trim_range_mv", ">=", 40, "bench")]},
    "rxoffset": {"deck": "benches/rxoffset.sp", "seed": 1, "checks": [
        ("residual_mv", "<=", 10, "row offset_residual"), ("trim_range_mv", ">=", 40, "row offset_trim_range"),
        ("raw_mv", "<=", 40, "row offset_before_trim")]},
    "rxoffset_split": {"deck": "tests/cases/rxoffset_split.sp", "seed": 1, "corners": SPLIT, "checks": [
        ("residual_mv", "<=", 10, "row offset_residual"), ("trim_range_mv", ">=", 40, "row offset_trim_range"),
        ("raw_mv", "<=", 40, "row offset_before_trim")]},
    "deskew": {"deck": "benches/deskew.sp", "checks": [
        ("range_ps", ">=", 120, "row deskew_range"), ("max_step_ps", "<=", 16, "row deskew_step"),
        ("min_step_ps", ">=", 1, "row deskew_monotonic")]},
    "deskew_split": {"deck": "tests/cases/deskew_split.sp", "corners": SPLIT, "checks": [
        ("range_ps", ">=", 120, "row deskew_range"), ("max_step_ps", "<=", 16, "row deskew_step"),
        ("min_step_ps", ">=", 1, "row deskew_monotonic")]},
    "demux": {"deck": "benches/demux.sp", "checks": [
        ("setup_ps", ">=", 100, "row demux2_setup"), ("hold_ps", ">=", 100, "row demux2_hold")]},
    "demux_split": {"deck": "tests/cases/demux_split.sp", "corners": SPLIT, "checks": [
        ("setup_ps", ">=", 100, "row demux2_setup"), ("hold_ps", ">=", 100, "row demux2_hold")]},
    "muxtree": {"deck": "benches/muxtree.sp", "checks": [
        ("crossings_checked", ">", 0, "bench"), ("setup_ps", ">=", 100, "row rank2_setup"), ("hold_ps", ">=", 100, "row rank2_hold")]},
    "des4to8": {"deck": "benches/des4to8.sp", "post": DESERIALISER + ("--ui", "4e-10", "--start", "16e-9"), "checks": [
        ("word_errors", "<=", 0, "row des4to8_order"), ("checked_bits", ">", 0, "bench"),
        ("des4to8_setup_ps", ">=", 100, "row des4to8_setup"), ("des4to8_hold_ps", ">=", 100, "row des4to8_hold"),
        ("retime_setup_ps", ">=", 100, "row des4to8_setup"), ("retime_hold_ps", ">=", 100, "row des4to8_hold")]},
    "des4to8_half": {"deck": "benches/des4to8_half.sp", "post": DESERIALISER + ("--ui", "8e-10", "--start", "17e-9"),
                     "checks": [
        ("word_errors", "<=", 0, "row des4to8_half_errors"), ("checked_bits", ">", 0, "bench"),
        ("des4to8_setup_ps", ">=", 100, "row des4to8_half_setup"), ("des4to8_hold_ps", ">=", 100, "row des4to8_half_hold"),
        ("retime_setup_ps", ">=", 100, "row des4to8_half_setup"), ("retime_hold_ps", ">=", 100, "row des4to8_half_hold")]},
    "ser8to4": {"deck": "benches/ser8to4.sp", "checks": [
        ("errors", "<=", 0, "bench"), ("rank1_errors", "<=", 0, "bench"), ("bits", ">", 0, "bench"),
        ("setup_ps", ">=", 100, "row rank1_setup"), ("hold_ps", ">=", 100, "row rank1_hold")]},
    "farclk": {"deck": "benches/farclk.sp", "checks": CENTRING},
    "farclk_split": {"deck": "tests/cases/farclk_split.sp", "corners": SPLIT, "checks": CENTRING},
}

KEY = {
    "bias": ["settle_powerup_ns", "settle_ns", "settle_half_ns", "settle_lane_ns", "settle_lane_half_ns",
             "settle_far_ns", "settle_far_half_ns", "settle_far_lane_ns", "settle_far_lane_half_ns", "vbn_v"],
    "latch_tail": ["q_swing_vppd", "tail_share", "tail_top_v"],
    "mux2": ["errors", "bits", "output_swing_vppd", "sel_tail_top_v"],
    "mux2half": ["errors", "bits", "output_swing_vppd", "sel_tail_top_v"],
    "div2": ["fout_mhz", "qa_swing", "selfosc_mhz", "selfosc_rst_mhz"],
    "driver": ["swing_mvppd", "far_mvppd", "supply_ma"],
    "driver_modes": ["half_swing_mvppd", "bal_mv", "idle_supply_ua", "wake_ns"],
    "pad": ["pad_ff"],
    "clktree": ["skew_ps", "slew_ps", "qbranch_iq_ps"],
    "cml2cmos": ["errors", "bits", "duty_pct", "delay_rise_ps"],
    "rxamp": ["gain_db", "bw_ghz", "swing_mvppd", "trim_range_mv"],
    "rxoffset": ["code", "residual_mv", "raw_mv", "trim_range_mv"],
    "deskew": ["range_ps", "max_step_ps", "min_step_ps", "delay_code0_ps"],
    "demux": ["setup_ps", "hold_ps", "first_setup_ps", "first_hold_ps"],
    "muxtree": ["crossings_checked", "setup_ps", "hold_ps", "setup_pin_ps", "hold_pin_ps"],
    "des4to8": ["word_errors", "checked_bits", "des4to8_setup_ps", "des4to8_hold_ps", "retime_setup_ps", "retime_hold_ps"],
    "ser8to4": ["errors", "rank1_errors", "bits", "setup_ps", "hold_ps"],
    "farclk": ["code", "offset_ps", "code_half", "offset_half_ps", "replica_eye_mv", "replica_eye_half_mv"],
}
KEY |= {"des4to8_half": KEY["des4to8"], "deskew_split": KEY["deskew"], "rxoffset_split": KEY["rxoffset"], "demux_split": KEY["demux"],
        "farclk_split": KEY["farclk"]}

FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$")
RUN_ERROR = re.compile(r"(?mi)^[ \t]*error\b.*$|timestep too small.*$|simulation\(s\) aborted.*$|^too (?:many|few) parameters.*$")
OPERATORS = {"<": float.__lt__, "<=": float.__le__, ">": float.__gt__, ">=": float.__ge__}


def figures(text):
    """Every "name = number" line; a name printed twice keeps its last value."""
    found = {}
    for name, value in FIGURE.findall(text):
        found[name] = float(value)
    return found


def judge(found, checks):
    """Failed checks as short phrases; a missing or non-finite figure fails."""
    failures = []
    for name, operator, limit, basis in checks:
        value = found.get(name)
        if value is None:
            failures.append(f"no {name}")
        elif not math.isfinite(value):
            failures.append(f"{name} = {value}")
        elif not OPERATORS[operator](float(value), float(limit)):
            failures.append(f"{name} = {value:.4g} against {operator} {limit:g} ({basis})")
    return failures


def applies(bench, corner):
    """Whether a bench runs at a corner by default; a locked corner runs only when asked for."""
    only = {c["name"]: c["only"] for c in CORNERS if "only" in c}
    return corner in BENCHES[bench].get("corners", SINGLE) or bench in only.get(corner, [])


def latch_swing(path):
    """Differential Q swing of the latch over the last 4 ns of latch_tail.txt (pairs of time and value)."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    values = [[float(cell) for cell in row] for row in rows if len(row) == 16]
    if len(values) < 2:
        raise ValueError(f"{path}: no rows of 16 columns")
    end = values[-1][0]
    tail = [row[5] - row[7] for row in values if row[0] >= end - 4e-9]
    return max(tail) - min(tail)


def post(bench, folder):
    """Figures that a bench leaves in its tables, or an error message."""
    kind = BENCHES[bench].get("post")
    if kind is None:
        return {}, ""
    if kind == "latch":
        try:
            return {"q_swing_vppd": latch_swing(folder / "latch_tail.txt")}, ""
        except (OSError, ValueError) as error:
            return {}, str(error)
    done = subprocess.run([PYTHON, "-m", *kind], cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    return figures(done.stdout), done.stderr.strip()


def evaluate(bench, corner):
    """Figures and verdict of the run in its folder, judged by the checks as they stand now."""
    entry = BENCHES[bench]
    folder = RUNS / f"{bench}-{corner}"
    result = {"bench": bench, "corner": corner, "deck": entry["deck"], "figures": {}, "state": "", "how": ""}
    log = folder / "run.log"
    if not log.is_file():
        result.update(state="not run", how="no run.log")
        return result
    text = log.read_text()
    found = figures(text)
    extra, trouble = post(bench, folder)
    found.update(extra)
    result["figures"] = found
    errors = RUN_ERROR.findall(text)
    failures = judge(found, entry["checks"])
    if not found:
        result.update(state="not run", how="; ".join(errors[:2]) or "no figures, see run.log")
    elif failures or errors or trouble:
        result.update(state="fails", how="; ".join(failures + errors[:3] + ([trouble] if trouble else [])))
    else:
        result.update(state="works")
    return result


def run_one(bench, corner):
    entry = BENCHES[bench]
    if not (ROOT / entry["deck"]).is_file():
        return {"bench": bench, "corner": corner, "deck": entry["deck"], "figures": {}, "state": "not run",
                "how": f"no deck {entry['deck']}"}
    ngrun.run(ROOT / entry["deck"], corner, RUNS / f"{bench}-{corner}", entry.get("seed"), timeout=None)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return evaluate(bench, corner) | {"commit": commit}


def load():
    path = RESULTS / "results.json"
    return json.loads(path.read_text()) if path.is_file() else []


def save(results):
    order = list(BENCHES)
    places = list(table())
    results = sorted(results, key=lambda result: (order.index(result["bench"]) if result["bench"] in order else len(order),
                                                  places.index(result["corner"]) if result["corner"] in places else len(places)))
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    lines = ["| bench | corner | state | figures | how |", "|---|---|---|---|---|"]
    for result in results:
        names = KEY.get(result["bench"]) or list(result["figures"])
        shown = ", ".join(f"{name} {result['figures'][name]:.4g}" for name in names if name in result["figures"])
        lines.append(f"| {result['bench']} | {result['corner']} | {result['state']} | {shown} | {result['how']} |")
    (RESULTS / "results.md").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="default: every bench")
    parser.add_argument("--corner", action="append", choices=list(table()), help="default: every crossed corner")
    parser.add_argument("--list", action="store_true", help="print the runs and stop")
    parser.add_argument("--table", action="store_true", help="judge the recorded runs again, rewrite the tables and stop")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each (default 1)")
    args = parser.parse_args()

    # ngrun looks its corners up through this name, so the crossed ones join the locked table here
    ngrun.corners = table
    # a locked corner named on the command line gives a reference run of a bench
    locked = set(LOCKED())
    runs = [(bench, corner) for bench in args.bench or BENCHES for corner in args.corner or [c["name"] for c in CORNERS]
            if applies(bench, corner) or (corner in locked and "corners" not in BENCHES[bench])]
    if args.table:
        commits = {(old["bench"], old["corner"]): old.get("commit", "") for old in load()}
        folders = sorted(folder.name.split("-", 1) for folder in RUNS.glob("*-*") if (folder / "run.log").is_file())
        save([evaluate(bench, corner) | {"commit": commits.get((bench, corner), "")} for bench, corner in folders
              if bench in BENCHES])
        return 0
    if args.list:
        print("\n".join(f"{bench} {corner}" for bench, corner in runs))
        return 0

    # runs finish out of order with --jobs; each result joins the table as it comes in
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        pending = {pool.submit(run_one, bench, corner): (bench, corner) for bench, corner in runs}
        for done in concurrent.futures.as_completed(pending):
            key = pending[done]
            try:
                result = done.result()
            except (OSError, ValueError, subprocess.SubprocessError) as error:
                result = {"bench": key[0], "corner": key[1], "deck": BENCHES[key[0]]["deck"], "figures": {},
                          "state": "not run", "how": f"{type(error).__name__}: {error}"}
            save([old for old in load() if (old["bench"], old["corner"]) != key] + [result])
            shown = " ".join(f"{name}={value:.4g}" for name, value in result["figures"].items())
            print(f"{key[0]} {key[1]}: {result['state']} {result['how']}\n  {shown}", flush=True)
            failed += result["state"] != "works"
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
