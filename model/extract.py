#!/usr/bin/env python3
"""Block runs at one corner that measure the model's parameters, written as the model's parameter file.

Under signoff (SIGNOFF_DIR set) the runs work in that folder on $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Run by hand, `python model/extract.py --corner typ --out FILE` takes the corner from the locked limits
and the cells from cells/.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
UI = 400e-12
SPU = 16
PULSE_UIS = 8
EDGE = 40e-12
SWING = 0.55

# pulse launches, one line at a time so that each response has settled before the next
PULSE_SLOT = {False: 4e-9, True: 7e-9}
PULSE_FIRST = 1e-9


class ExtractionError(Exception):
    pass


# ngspice

def link(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in (("header.spice", header), ("cells.spice", netlist)):
        target = folder / name
        if target.is_symlink() or target.exists():
            target.unlink()
        target.symlink_to(Path(source).resolve())


def simulate(folder, deck, environment, fill=None):
    """Run one deck of model/decks in folder, with $NAME fields filled in; return its log."""
    text = (DECKS / deck).read_text().replace("$ROOT", str(ROOT))
    for name, value in (fill or {}).items():
        text = text.replace(f"${name}", value)
    if re.search(r"\$[A-Z]{2,}", text):
        raise ExtractionError(f"{deck}: a field is left unfilled")
    (folder / deck).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    trouble = re.findall(r"(?m)^.*(?:\bError\b|\berror:|Timestep too small|simulation\(s\) aborted|Unable to open|failed).*$", log)
    if done.returncode != 0 or trouble:
        raise ExtractionError(f"ngspice failed in {folder / deck}: {(trouble or [f'exit {done.returncode}'])[0].strip()[:200]}")
    return log


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(log, names):
    """Figures printed as `name = number`; every name must be there, once, and be a finite number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ExtractionError(f"figure {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ExtractionError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not np.isfinite(value):
                raise ExtractionError(f"figure {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractionError(f"figures missing from the run: {', '.join(missing)}")
    return found


def table(path, names):
    """Scale and named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ExtractionError(f"{path}: fewer than two rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ExtractionError(f"{path}: no column {', '.join(missing)}")
    if any(len(row) != len(header) for row in lines[1:]):
        raise ExtractionError(f"{path}: rows are ragged")
    try:
        rows = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise ExtractionError(f"{path}: {error}") from None
    if not np.isfinite(rows).all():
        raise ExtractionError(f"{path}: a value is not a finite number")
    return rows[:, 0], {name: rows[:, header.index(name.lower())] for name in names}


# waveform arithmetic

def crossings(time, volts, level=0.0, direction=0):
    """Times where volts crosses level, by linear interpolation; direction +1 rising, -1 falling, 0 both."""
    v = np.asarray(volts, float) - level
    t = np.asarray(time, float)
    below = v < 0
    change = np.flatnonzero(below[:-1] != below[1:])
    if direction > 0:
        change = change[below[change]]
    elif direction < 0:
        change = change[~below[change]]
    return t[change] - v[change] * (t[change + 1] - t[change]) / (v[change + 1] - v[change])


def pwl_bits(bits, start, ui, high, low, edge=EDGE):
    """PWL points of one leg that is high for bit 1: the bits begin at start and last ui each."""
    level = lambda bit: high if bit else low
    points = [(0.0, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            at = start + k * ui
            points += [(at - edge / 2, level(bits[k - 1])), (at + edge / 2, level(bits[k]))]
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def differential_source(name, bits, start, ui, vdd, swing=SWING, edge=EDGE):
    """Two PWL sources of a CML-like pair: the high leg at vdd, the low one swing under it."""
    return [f"vs_{name}_p s_{name}_p 0 pwl({pwl_bits(bits, start, ui, vdd, vdd - swing, edge)})",
            f"vs_{name}_n s_{name}_n 0 pwl({pwl_bits([1 - b for b in bits], start, ui, vdd, vdd - swing, edge)})"]


# pulse responses

def pulse_lines(half):
    return ("v", "a1", "a2") if half else ("v", "a1", "a2", "ck")


def pulse_launch(index, half):
    """Start of the one-UI pulse on line index; the clock's pulse starts half a UI after a data bit."""
    ui = 2 * UI if half else UI
    start = PULSE_FIRST + index * PULSE_SLOT[half]
    return start + (ui / 2 if pulse_lines(half)[index] == "ck" else 0.0)


def pulse_stimulus(folder, vdd, half):
    ui = 2 * UI if half else UI
    lines = pulse_lines(half)
    stop = PULSE_FIRST + len(lines) * PULSE_SLOT[half]
    text = [f"vhalf half 0 {vdd if half else 0}", f".tran 5p {stop:.4e} 0 {ui / 16:.4e}"]
    for index, name in enumerate(lines):
        start = pulse_launch(index, half)
        text += differential_source(name, [0, 1, 0], start - ui, ui, vdd)
    (folder / "pulse_stimulus.spice").write_text("\n".join(text) + "\n")
    return stop


def pulse_window(time, tx, rx, launch, ui):
    """Centre of the victim's pulse at the far pad and the channel's delay from the near pad.

    The centre is midway between the pulse's two zero crossings at the far pad, because the low
    level before it is the negative of the high level.
    """
    def pair(volts, where):
        inside = (time > launch - ui / 2) & (time < launch + 4 * ui)
        up = crossings(time[inside], volts[inside], 0.0, +1)
        down = crossings(time[inside], volts[inside], 0.0, -1)
        if up.size != 1 or down.size != 1 or down[0] <= up[0]:
            raise ExtractionError(f"the victim's pulse at the {where} pad does not cross zero once each way "
                                  f"({up.size} rising, {down.size} falling)")
        return up[0], down[0]

    near = pair(tx, "near")
    far = pair(rx, "far")
    centre = 0.5 * (far[0] + far[1])
    return centre, centre - 0.5 * (near[0] + near[1])


def sample_pulse(time, volts, launch, offset, ui, spu=SPU, count=PULSE_UIS):
    """Half the change from the level just before launch, sampled from one UI before the centre.

    A one-UI pulse swings from -1 to +1 and back, so the response to a +1 symbol is half the change.
    """
    before = (time > launch - 0.6 * ui) & (time < launch - 0.1 * ui)
    if np.count_nonzero(before) < 2:
        raise ExtractionError("no samples before a pulse to take its base level from")
    base = volts[before].mean()
    at = launch + offset - ui + np.arange(spu * count) * ui / spu
    if at[-1] > time[-1]:
        raise ExtractionError("the run ends inside a pulse window")
    return 0.5 * (np.interp(at, time, volts) - base)


def pulses(folder, environment, vdd, half):
    ui = 2 * UI if half else UI
    pulse_stimulus(folder, vdd, half)
    simulate(folder, "pulse.sp", environment)
    (folder / f"pulse_{'half' if half else 'full'}.txt").write_bytes((folder / "pulse.txt").read_bytes())
    time, columns = table(folder / "pulse.txt", ["tx", "rx", "rx2", "txck"])
    victim = pulse_launch(0, half)
    centre, delay = pulse_window(time, columns["tx"], columns["rx"], victim, ui)
    offset = centre - victim
    suffix = "_half" if half else ""
    result = {f"pulse_victim{suffix}": sample_pulse(time, columns["rx"], victim, offset, ui)}
    result[f"pulse_agg1{suffix}"] = sample_pulse(time, columns["rx"], pulse_launch(1, half), offset, ui)
    result[f"pulse_agg2{suffix}"] = sample_pulse(time, columns["rx"], pulse_launch(2, half), offset, ui)
    if not half:
        # the clock bit starts at a data bit's centre, so its window keeps the data lanes' frame
        result["pulse_clock"] = sample_pulse(time, columns["rx2"], pulse_launch(3, half) - ui / 2, offset, ui)
    for name, samples in result.items():
        tail = np.abs(samples[-SPU:]).max()
        if tail > 0.02 * np.abs(result[f"pulse_victim{suffix}"]).max():
            raise ExtractionError(f"{name} has not settled within {PULSE_UIS} UI ({tail * 1e3:.1f} mV in its last UI)")
    return result, delay


# input amplifier

def sweep_nulls(vid, outputs):
    """Input at which each output crosses zero, from a swept input; each must cross exactly once."""
    vid = np.asarray(vid, float)
    nulls = []
    for index, out in enumerate(outputs):
        found = crossings(vid, out)
        if found.size != 1:
            raise ExtractionError(f"output {index} crosses zero {found.size} times over the input sweep")
        nulls.append(found[0])
    return np.array(nulls)


def dac_table(path, codes=32):
    """Offset trim in mV for codes 0 to 31, from a sweep of the input nested in a sweep of the code."""
    vid, columns = table(path, ["out", "v(code)"])
    count = vid.size // codes
    if count < 3 or vid.size != count * codes:
        raise ExtractionError(f"{path}: {vid.size} rows do not split into {codes} sweeps")
    code = columns["v(code)"].reshape(codes, count)
    if not np.allclose(code, np.arange(codes)[:, None], atol=1e-6):
        raise ExtractionError(f"{path}: the sweeps are not codes 0 to {codes - 1} in order")
    nulls = sweep_nulls(vid[:count], columns["out"].reshape(codes, count))
    return 1e3 * (nulls[0] - nulls)


def amplifier(folder, environment):
    log = simulate(folder, "rxamp.sp", environment)
    found = figures(log, ["rx_gain", "onoise_total_v", "rest_v"])
    if abs(found["rest_v"]) > 1e-3:
        raise ExtractionError(f"rx_amp output is {found['rest_v'] * 1e3:.2f} mV off balance at the code-0 null")
    if found["rx_gain"] <= 0:
        raise ExtractionError("rx_amp gain is not positive")
    return {"rx_gain": found["rx_gain"], "dac_mv": dac_table(folder / "rxamp_dc.txt"),
            "noise_rms_mv": 1e3 * found["onoise_total_v"] / found["rx_gain"]}


MISMATCH_SAMPLES = 32
MISMATCH_LIBRARY = re.compile(r"(?m)^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+[a-z]+_[a-z]+?)(?:_mismatch)?\s*$")


def mismatch_header(text):
    """The corner's header with the kit's mismatch sections of the same corner."""
    changed, count = MISMATCH_LIBRARY.subn(r"\1_mismatch", text)
    if not re.search(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+_mismatch\s*$", changed):
        raise ExtractionError("the corner's header has no cornerMOSlv.lib section to draw mismatch from")
    return changed


def offset_sigma(folder, environment, header):
    (folder / "mismatch_header.spice").write_text(mismatch_header(Path(header).read_text()))
    amplifiers = [f"xamp{k} in_p in_n 0 0 0 0 0 0 y{k}_p y{k}_n en half vbn vdd 0 rx_amp" for k in range(MISMATCH_SAMPLES)]
    outputs = [f"v(y{k}_p)-v(y{k}_n)" for k in range(MISMATCH_SAMPLES)]
    simulate(folder, "mismatch.sp", environment, {"AMPLIFIERS": "\n".join(amplifiers), "OUTPUTS": " ".join(outputs)})
    vid, columns = table(folder / "mismatch.txt", outputs)
    nulls = sweep_nulls(vid, [columns[name] for name in outputs])
    return 1e3 * float(np.std(nulls, ddof=1))


# sampler

LATCH_MV = (0.25, 0.5, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 24, 32, 64, 128)
LATCH_START = 2e-9
DIVIDER_RELEASE = LATCH_START + 2.25 * 2 * UI


def latch_stimulus(folder, vdd):
    """Clock at 1.25 GHz, first rise at LATCH_START; data bits centred on both clock edges.

    Each amplitude takes four bits (+a, +a, -a, -a), so every decision of a latch opposes its last.
    """
    levels = [0.0] * 4
    for amplitude in LATCH_MV:
        levels += [amplitude, amplitude, -amplitude, -amplitude]
    stop = LATCH_START + (len(levels) - 4) * UI + UI
    common = vdd - 0.275
    points_p, points_n = [(0.0, common)], [(0.0, common)]
    for k in range(1, len(levels)):
        at = LATCH_START - 4 * UI + k * UI - UI / 2
        for points, sign in ((points_p, 1), (points_n, -1)):
            points += [(at - EDGE / 2, common + sign * 5e-4 * levels[k - 1]), (at + EDGE / 2, common + sign * 5e-4 * levels[k])]
    text = lambda points: " ".join(f"{t:.5e} {v:.6f}" for t, v in points)
    period = 2 * UI
    lines = [f".tran 20p {stop:.4e}",
             f"vrst rst 0 pwl(0 {vdd} {DIVIDER_RELEASE - 50e-12:.5e} {vdd} {DIVIDER_RELEASE + 50e-12:.5e} 0)",
             f"vs_d_p s_d_p 0 pwl({text(points_p)})", f"vs_d_n s_d_n 0 pwl({text(points_n)})",
             f"vs_ck_p s_ck_p 0 pulse({vdd - SWING} {vdd} {LATCH_START - 30e-12:.4e} 60p 60p {UI - 60e-12:.4e} {period:.4e})",
             f"vs_ck_n s_ck_n 0 pulse({vdd} {vdd - SWING} {LATCH_START - 30e-12:.4e} 60p 60p {UI - 60e-12:.4e} {period:.4e})"]
    (folder / "latch_stimulus.spice").write_text("\n".join(lines) + "\n")


def latch_sensitivity(time, clock_volts, output, amplitudes=LATCH_MV, start=LATCH_START, share=0.5):
    """Input in mV at which a decision first reaches share of the full output, by log interpolation.

    The decision on the bit at a rising clock is read from the latch output just before the next
    rising clock. Every amplitude above the sensitivity must decide correctly.
    """
    rises = crossings(time, clock_volts, 0.0, +1)
    rises = rises[rises > start - UI]
    needed = 4 * len(amplitudes) // 2 + 1
    if rises.size < needed:
        raise ExtractionError(f"the latch clock rose {rises.size} times, {needed} needed")
    decisions = np.interp(rises[1:needed] - 20e-12, time, output)
    # rising edges sample bits 4 + 2m: +a then -a of each amplitude
    signed = decisions.reshape(len(amplitudes), 2) * np.array([1.0, -1.0])
    worst = signed.min(axis=1)
    full = worst[-1]
    if full <= 0:
        raise ExtractionError("the latch does not decide the largest input correctly")
    ratio = worst / full
    passing = ratio >= share
    if not passing[-1] or not passing[np.argmax(passing):].all():
        raise ExtractionError("the latch decisions are not monotonic in the input amplitude")
    first = int(np.argmax(passing))
    if first == 0:
        return float(amplitudes[0])
    below, above = amplitudes[first - 1], amplitudes[first]
    fraction = (share - ratio[first - 1]) / (ratio[first] - ratio[first - 1])
    return float(np.exp(np.log(below) + fraction * (np.log(above) - np.log(below))))


def divider_start(time, output, release=DIVIDER_RELEASE):
    """Time from the reset's release to the divider's first output edge."""
    after = time > release
    started = crossings(time[after], output[after])
    if started.size == 0:
        raise ExtractionError("the divider does not start after its reset is released")
    return float(started[0] - release)


def sampler(folder, environment, vdd):
    """Sampler sensitivity in mV at its own input, and the divider's start in s."""
    latch_stimulus(folder, vdd)
    simulate(folder, "latch.sp", environment)
    time, columns = table(folder / "latch.txt", ["ck", "qe", "div"])
    return latch_sensitivity(time, columns["ck"], columns["qe"]), divider_start(time, columns["div"])


# far die delays and deskew

FAR_START = 1e-9


def far_timing(half):
    """(period, first code change, segment, stop) of the far-path run.

    Each code holds for a segment and is measured on the two clock edges of its first period.
    The code changes 200 ps before a source edge, so that an edge never crosses the deskew while its
    code changes: the second measured edge has 600 ps (full rate) or 800 ps (half rate) to pass
    before the next change.
    """
    period = 4 * UI if half else 2 * UI
    codes = FAR_START + 3 * period - 200e-12
    segment = period if half else 1.5 * period
    return period, codes, segment, codes + 16 * segment + period


def farpath_stimulus(folder, vdd, half):
    period, codes, segment, stop = far_timing(half)
    ui = period / 2
    swing = 0.15 if half else 0.3
    count = int((stop - FAR_START) / ui) + 2
    toggling = [0] + [k % 2 for k in range(1, count)]
    lines = [f"vhalf half 0 {vdd if half else 0}", f".tran {ui / 40:.4e} {stop:.4e} 0 {ui / 8:.4e}",
             ]
    lines += differential_source("ck", toggling, FAR_START - ui, ui, vdd, swing)
    lines += differential_source("d", toggling, FAR_START - ui, ui, vdd, swing)
    for bit in range(4):
        points = ["0 0"]
        for code in range(1, 16):
            at = codes + code * segment
            before, after = vdd * ((code - 1) >> bit & 1), vdd * (code >> bit & 1)
            points.append(f"{at - 20e-12:.5e} {before} {at + 20e-12:.5e} {after}")
        lines.append(f"vds{bit} ds{bit} 0 pwl({' '.join(points)})")
    (folder / "farpath_stimulus.spice").write_text("\n".join(lines) + "\n")


def edge_delays(time, source, sink, start):
    """Times of the source's edges after start and the delay of each to the matching sink edge.

    Edges are matched by count from a quiet start, so the path must neither drop nor add an edge:
    the two edge trains must agree in direction, and only the last few source edges may still be
    on their way at the end of the run.
    """
    def edges(volts):
        inside = time >= start
        up = crossings(time[inside], volts[inside], 0.0, +1)
        down = crossings(time[inside], volts[inside], 0.0, -1)
        both = np.concatenate([up, down])
        order = np.argsort(both)
        return both[order], np.concatenate([np.ones(up.size), -np.ones(down.size)])[order]

    source_at, source_sense = edges(source)
    sink_at, sink_sense = edges(sink)
    if source_at.size < 4:
        raise ExtractionError("the source has too few edges")
    count = min(source_at.size, sink_at.size)
    if source_at.size - count > 6 or sink_at.size > source_at.size:
        raise ExtractionError(f"{source_at.size} source edges against {sink_at.size} at the far end of the path")
    agree = source_sense[:count] * sink_sense[:count]
    if not (np.all(agree == agree[0])):
        raise ExtractionError("the path drops or adds an edge")
    delay = sink_at[:count] - source_at[:count]
    if np.any(delay <= 0):
        raise ExtractionError("an edge leaves the path before it enters")
    return source_at[:count], delay


def window_mean(at, delay, start, stop, least=2):
    inside = (at >= start) & (at < stop)
    if np.count_nonzero(inside) < least:
        raise ExtractionError(f"fewer than {least} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(delay[inside].mean())


def far_delays(time, columns, half):
    """Deskew table (relative to code 0), clock delay at code 8 and data delay, all in s."""
    period, codes, segment, stop = far_timing(half)
    at, delay = edge_delays(time, columns["pad_ck"], columns["pin_ck"], FAR_START - period / 4)
    per_code = np.array([window_mean(at, delay, codes + c * segment, codes + c * segment + period) for c in range(16)])
    data_at, data_delay = edge_delays(time, columns["pad_d"], columns["pin_d"], FAR_START - period / 4)
    data = window_mean(data_at, data_delay, codes, stop - period)
    return {"deskew": per_code - per_code[0], "clock": per_code[8], "data": data}


def far_path(folder, environment, vdd, half):
    farpath_stimulus(folder, vdd, half)
    simulate(folder, "farpath.sp", environment)
    mode = "half" if half else "full"
    (folder / f"farpath_{mode}.txt").write_bytes((folder / "farpath.txt").read_bytes())
    time, columns = table(folder / "farpath.txt", ["pad_ck", "pin_ck", "pad_d", "pin_d"])
    return far_delays(time, columns, half)


# corner and cells

def setup(args):
    """(folder, header, netlist, vdd, environment) under signoff or by hand."""
    if "SIGNOFF_DIR" in os.environ:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise ExtractionError(f"{name} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"]) / "extract"
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        return folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"], dict(os.environ)

    sys.path.insert(0, str(ROOT / "tools"))
    import ngrun

    if args.corner not in ngrun.corners():
        raise ExtractionError(f"no corner {args.corner}; corners are {', '.join(ngrun.corners())}")
    folder = Path(args.dir or ROOT / "build/run" / f"extract-{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice.in").write_text(ngrun.header(args.corner))
    cells = sorted((ROOT / "cells").glob("*.spice"))
    (folder / "cells.spice.in").write_text("\n".join(path.read_text() for path in cells))
    ngrun.spiceinit(folder)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    return folder, folder / "header.spice.in", folder / "cells.spice.in", ngrun.corners()[args.corner]["vdd"], args.corner, environment


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", required=True)
    parser.add_argument("--dir", help="run folder (default build/run/extract-CORNER)")
    parser.add_argument("--only", default="", help="comma-separated steps, for design work; the file is then not written")
    args = parser.parse_args()
    try:
        folder, header, netlist, vdd, corner, environment = setup(args)
        link(folder, header, netlist)
        values = {}
        for half in (False, True):
            result, delay = pulses(folder, environment, vdd, half)
            values |= result
        for name, value in values.items():
            print(name, np.round(value, 4).tolist())
    except ExtractionError as error:
        sys.stderr.write(f"extract: {error}\n")
        return 1
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
