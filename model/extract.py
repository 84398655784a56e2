#!/usr/bin/env python3
"""Block runs at one corner that measure the model's parameters, written as the model's parameter file.

Under signoff (SIGNOFF_DIR set) the runs work in $SIGNOFF_DIR/extract on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST at $SIGNOFF_CORNER. Run by hand, `python model/extract.py --corner typ --out FILE` takes
the corner from the locked limits and the cells from cells/. A bench calls make() instead.
"""
import argparse
import hashlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lane import prbs  # noqa: E402
DECKS = ROOT / "model" / "decks"
UI = 400e-12
SPU = 16
PULSE_UIS = 8
EDGE = 40e-12
SWING = 0.55

# pulse launches, one line at a time so that each response has settled before the next
PULSE_SLOT = {False: 4e-9, True: 7e-9}
PULSE_FIRST = 1e-9

# The victim's pattern after the pulses, for the front end's delay table, which keys each edge by
# the run length before it up to FRONT_RUNS. The lead and FRONT_BITS hold every run length both ways.
FRONT_LEAD = 4
FRONT_BITS = {False: 64, True: 32}
FRONT_GAP = 1e-9
FRONT_RUNS = 3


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


def instance(library, name, block, connections):
    """An instance line in the block's own port order from PORT=net pairs; PORT?=net is left out
    when the block has no such port, so that a deck holds across a port change such as a dropped EN."""
    if block not in library:
        raise ExtractionError(f"block {block} is not in the netlist")
    given, optional = {}, set()
    for pair in connections:
        port, _, net = pair.partition("=")
        if not net:
            raise ExtractionError(f"{name}: {pair!r} is not PORT=net")
        if port.endswith("?"):
            port = port[:-1]
            optional.add(port.upper())
        given[port.upper()] = net
    ports = [port.upper() for port in library[block][0]]
    missing = [port for port in ports if port not in given]
    extra = [port for port in given if port not in ports and port not in optional]
    if missing or extra:
        raise ExtractionError(f"{name}: {block} has ports {' '.join(ports)}; "
                              f"{'missing ' + ' '.join(missing) if missing else 'no port ' + ' '.join(extra)}")
    return " ".join([name, *(given[port] for port in ports), block])


def expand(text, library):
    """Deck lines: $WITH BLOCK and $WITHOUT BLOCK keep a line only with or without that block in the
    netlist, and $INSTANCE NAME BLOCK PORT=net ... becomes an instance line in the block's port order."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("$WITH", "$WITHOUT"):
            if len(words) < 3:
                raise ExtractionError(f"deck line {line!r} names no block or no card")
            if (words[1].lower() in library) != (words[0] == "$WITH"):
                continue
            line = line.split(None, 2)[2]
            words = line.split()
        if words and words[0] == "$INSTANCE":
            if len(words) < 4:
                raise ExtractionError(f"deck line {line!r} is too short")
            line = instance(library, words[1], words[2].lower(), words[3:])
        lines.append(line)
    return "\n".join(lines) + "\n"


RUNS = []


def simulate(folder, deck, environment, fill=None, label=None, text=None):
    """Run one deck of model/decks (or text, under the name deck) in folder, with $NAME fields filled
    in; return its log.

    Each run's CPU seconds and Newton iterations go into RUNS under label (the deck's name by default).
    """
    text = (text if text is not None else (DECKS / deck).read_text()).replace("$ROOT", str(ROOT))
    for name, value in (fill or {}).items():
        text = text.replace(f"${name}", value)
    text = expand(text, subcircuits((folder / "cells.spice").read_text()))
    if re.search(r"\$[A-Z]{2,}", text.replace("$ROOT", "")):
        raise ExtractionError(f"{deck}: a field is left unfilled")
    (folder / deck).write_text(text)
    print(f"extract: {label or Path(deck).stem}", file=sys.stderr, flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    iterations = re.findall(r"(?m)^Total iterations = (\d+)", log)
    RUNS.append((label or Path(deck).stem, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
                 int(iterations[-1]) if iterations else None))
    (folder / f"{Path(deck).stem}.log").write_text(log)
    # A failed gmin or source stepping is only a note when a later step (source stepping, or the
    # transient op) then finds the operating point.
    checked = log
    if re.search(r"source stepping failed", log, re.I):
        rest = log[re.search(r"source stepping failed", log, re.I).end():]
        if "Transient op finished successfully" in rest:
            checked = log.replace("source stepping failed", "source stepping gave way to the transient op")
    trouble = re.findall(r"(?m)^.*(?:\bError\b|\berror:|Timestep too small|simulation\(s\) aborted|Unable to open"
                         r"|[Ss]ource stepping failed|no such vector|not found).*$", checked)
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


def behavioural_pwl(points):
    """v=pwl(time, ...) of a behavioural source from PWL points as text, times first.

    A behavioural source sets no breakpoints, so ngspice need not land on and restart after every
    corner. The solver may then step across a corner and move an edge by a few ps, so it is used
    only where the largest step stays below the edges or the edge timing does not enter the result.
    """
    return f"v=pwl(time, {', '.join(points.split())})"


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


def front_bits(half):
    """The victim's pattern after its pulse: alternating lead bits, then the lane's PRBS7 from all ones."""
    return [k % 2 for k in range(FRONT_LEAD)] + [int(bit) for bit in prbs.prbs7(FRONT_BITS[half])]


def front_start(half):
    """Launch of the victim's first pattern bit, on the grid of its pulse and past every pulse window."""
    ui = 2 * UI if half else UI
    first = pulse_launch(0, half) - ui
    end = PULSE_FIRST + len(pulse_lines(half)) * PULSE_SLOT[half] + FRONT_GAP
    return first + np.ceil((end - first) / ui - 1e-9) * ui


def pulse_stimulus(folder, vdd, half):
    ui = 2 * UI if half else UI
    lines = pulse_lines(half)
    start = front_start(half)
    pattern = front_bits(half)
    stop = start + (len(pattern) + 3) * ui
    text = [f"vhalf half 0 {vdd if half else 0}", f".tran 5p {stop:.4e} 0 {ui / 16:.4e}"]
    for index, name in enumerate(lines):
        launch = pulse_launch(index, half)
        bits = [0, 1, 0]
        if name == "v":
            # the victim goes on into the front end's pattern
            bits += [0] * int(round((start - launch) / ui - 2)) + pattern
        text += differential_source(name, bits, launch - ui, ui, vdd)
    (folder / "pulse_stimulus.spice").write_text("\n".join(text) + "\n")
    return stop


def pulse_edges(time, volts, launch, ui, where, late=0.0):
    """The rising and falling zero crossings of one pulse launched at launch, at most late behind it."""
    inside = (time > launch - ui / 2) & (time < launch + 1.5 * ui + late)
    up = crossings(time[inside], volts[inside], 0.0, +1)
    down = crossings(time[inside], volts[inside], 0.0, -1)
    if up.size != 1 or down.size != 1 or down[0] <= up[0]:
        raise ExtractionError(f"the victim's pulse at {where} does not cross zero once each way "
                              f"({up.size} rising, {down.size} falling)")
    return up[0], down[0]


def pulse_window(time, tx, rx, launch, ui):
    """Centre of the victim's pulse at the far pad and the channel's delay from the near pad.

    The centre is midway between the pulse's two zero crossings at the far pad, because the low
    level before it is the negative of the high level.
    """
    near = pulse_edges(time, tx, launch, ui, "the near pad")
    far = pulse_edges(time, rx, launch, ui, "the far pad")
    centre = 0.5 * (far[0] + far[1])
    return centre, centre - 0.5 * (near[0] + near[1])


def path_delay(time, pad, out, launch, ui, where):
    """Mean delay of the pulse's two edges from the far pad to a point of the data path."""
    start = pulse_edges(time, pad, launch, ui, "the far pad")
    end = pulse_edges(time, out, launch, ui, where, late=1.5e-9)
    delay = 0.5 * ((end[0] - start[0]) + (end[1] - start[1]))
    if min(end[0] - start[0], end[1] - start[1]) <= 0:
        raise ExtractionError(f"the pulse reaches {where} before the pad")
    return delay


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


def comparator(time, volts, level, state):
    """(times, new states) where a comparator with hysteresis changes state: it goes high when volts
    rises past +level and low when it falls past -level, starting from state."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    times, states = [], []
    for k in range(1, volts.size):
        threshold = -level if state else level
        if (volts[k] < threshold) if state else (volts[k] > threshold):
            share = (threshold - volts[k - 1]) / (volts[k] - volts[k - 1])
            times.append(time[k - 1] + share * (time[k] - time[k - 1]))
            state = 1 - state
            states.append(state)
    return np.array(times), np.array(states, dtype=int)


def circular_mean(times, cycle):
    """Mean phase of times on a circle of length cycle, in (-cycle / 2, cycle / 2]."""
    return float(np.angle(np.exp(2j * np.pi * np.asarray(times, float) / cycle).mean()) / (2 * np.pi) * cycle)


def front_delays(time, pad, latch, bits, first_centre, ui, level, data_delay, begin, runs=FRONT_RUNS):
    """Delay from the pad's comparator crossing to the latch input's zero crossing, by edge and history.

    Bit n of bits is centred at first_centre + n ui on the pad. The comparator (band level, in V at
    the pad) runs on the pad from the centre of bit begin until the last edge whose latch
    crossing lies in the run. Each of its changes is an edge of the pattern, between bits m - 1 and
    m, and is matched with the latch input's crossing of the same sense nearest data_delay after it.
    Returns the mean delays in s, rising edges after 1 to runs (or more) zeros, then falling edges
    after as many ones, the latch input's edge phase against the pad's bit boundaries less data_delay
    (s, circular mean) and the rms of the delays about their means.
    """
    bits = np.asarray(bits, int)
    last = min(int(np.floor((time[-1] - data_delay - ui - first_centre) / ui)), bits.size - 1)
    if begin < runs or last - begin < 8:
        raise ExtractionError(f"bits {begin} to {last} of {bits.size} do not fit the front end's window")
    inside = (time >= first_centre + begin * ui) & (time <= first_centre + last * ui)
    if not inside.any() or (pad[inside][0] > 0) != bool(bits[begin]):
        raise ExtractionError(f"the pad does not hold bit {begin} of the pattern at its centre")
    change_at, change_to = comparator(time[inside], pad[inside], level, int(bits[begin]))
    boundary = np.floor((change_at - first_centre) / ui).astype(int) + 1
    edges = [m for m in range(begin + 1, last + 1) if bits[m] != bits[m - 1]]
    if list(boundary) != edges or np.any(change_to != bits[boundary]):
        raise ExtractionError(f"the comparator at the pad changes {boundary.size} times where the pattern has "
                              f"{len(edges)} edges, or not at them")

    latch_at = {+1: crossings(time, latch, 0.0, +1), -1: crossings(time, latch, 0.0, -1)}
    table = [[[] for _ in range(runs)] for _ in range(2)]
    phases, used = [], set()
    for at, state, m in zip(change_at, change_to, boundary):
        sense = +1 if state else -1
        near = latch_at[sense][np.abs(latch_at[sense] - at - data_delay) < ui / 2]
        if near.size != 1 or (sense, float(near[0])) in used:
            raise ExtractionError(f"{near.size} latch-input crossings match the pad's edge at {at * 1e9:.3f} ns")
        used.add((sense, float(near[0])))
        run = 1
        while run < runs and bits[m - 1 - run] == bits[m - 1]:
            run += 1
        table[0 if state else 1][run - 1].append(near[0] - at)
        phases.append(near[0] - data_delay - (first_centre + (m - 0.5) * ui))
    if any(not cell for row in table for cell in row):
        raise ExtractionError("the pattern leaves a run length of the front end's table without an edge")
    means = np.array([[np.mean(cell) for cell in row] for row in table])
    spread = np.sqrt(np.mean([(delay - means[d, r]) ** 2 for d in range(2) for r in range(runs) for delay in table[d][r]]))
    return means.ravel(), circular_mean(phases, ui), float(spread)


def front_end(folder, half, frame, data_delay, level):
    """The front end's delay table, the latch input's edge phase and the table's rms error, in s,
    from the pulse run's pattern."""
    ui = 2 * UI if half else UI
    time, columns = table(folder / f"pulse_{'half' if half else 'full'}.txt", ["rx", "rd"])
    return front_delays(time, columns["rx"], columns["rd"], front_bits(half), front_start(half) + frame, ui,
                        level, data_delay, FRONT_RUNS)


def pulses(folder, environment, vdd, half):
    ui = 2 * UI if half else UI
    pulse_stimulus(folder, vdd, half)
    simulate(folder, "pulse.sp", environment, label=f"pulse {'half' if half else 'full'}")
    (folder / f"pulse_{'half' if half else 'full'}.txt").write_bytes((folder / "pulse.txt").read_bytes())
    time, columns = table(folder / "pulse.txt", ["tx", "rx", "rx2", "txck", "ra", "rd"])
    victim = pulse_launch(0, half)
    centre, delay = pulse_window(time, columns["tx"], columns["rx"], victim, ui)
    data = path_delay(time, columns["rx"], columns["rd"], victim, ui, "the demux12 input")
    amplifier = path_delay(time, columns["rx"], columns["ra"], victim, ui, "rx_amp's output")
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
    return result, {"data": data, "after_amplifier": data - amplifier, "frame": offset}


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
    simulate(folder, "rxdac.sp", environment)
    log = simulate(folder, "rxamp.sp", environment)
    found = figures(log, ["rx_gain", "onoise_total_v", "rest_v"])
    if abs(found["rest_v"]) > 1e-3:
        raise ExtractionError(f"rx_amp output is {found['rest_v'] * 1e3:.2f} mV off balance at the code-0 null")
    if found["rx_gain"] <= 0:
        raise ExtractionError("rx_amp gain is not positive")
    return {"rx_gain": found["rx_gain"], "dac_mv": dac_table(folder / "rxdac.txt"),
            "dac_mv_half": dac_table(folder / "rxdac_half.txt"),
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
    codes = " ".join(f"OS{bit}=0" for bit in range(6))
    amplifiers = [f"$INSTANCE xamp{k} rx_amp IN_P=in_p IN_N=in_n {codes} Y_P=y{k}_p Y_N=y{k}_n EN?=en HALF=half VBN=vbn VDD=vdd VSS=0"
                  for k in range(MISMATCH_SAMPLES)]
    outputs = [f"v(y{k}_p)-v(y{k}_n)" for k in range(MISMATCH_SAMPLES)]
    simulate(folder, "mismatch.sp", environment, {"AMPLIFIERS": "\n".join(amplifiers), "OUTPUTS": " ".join(outputs)})
    vid, columns = table(folder / "mismatch.txt", outputs)
    nulls = sweep_nulls(vid, [columns[name] for name in outputs])
    return 1e3 * float(np.std(nulls, ddof=1))


# sampler

LATCH_MV = (0.5, 1, 2, 3, 4, 5, 6, 7, 8, 9.5, 11, 13, 16, 19, 22, 27, 32, 38, 45, 54, 64, 76, 90, 107, 128, 180, 256)
LATCH_START = 2e-9
DIVIDER_RELEASE = 2.25 * 2 * UI
RAMP_MV = 64.0
RAMP_LEG = 48e-9
RAMP_LEAD = 4 * UI
# The static run clips this many clock periods off each end of the triangle. Its slope and its
# phase against the clock stay, so every decision near a trip point sees the input it saw on the
# whole triangle. The clipped ends lie 16 mV (slow_cold) to 26 mV (fast_hot) past the trip points.
RAMP_CLIP = 9


def latch_ramp(delay=0.0, start=None, span=RAMP_MV):
    """Breakpoints (s, mV) of the slow triangle: from -span up to +span and back at a slope of
    2 RAMP_MV each RAMP_LEG, as it reaches the latch. By default it starts where it follows the
    amplitude steps."""
    if start is None:
        start = LATCH_START + delay + 4 * len(LATCH_MV) * UI + 2 * UI
    leg = RAMP_LEG * span / RAMP_MV
    return [(start, -span), (start + leg, span), (start + 2 * leg, -span)]


def clock_sources(vdd, delay, stop=None):
    """The latch clock as pulse sources, or up to stop as behavioural sources of the same shape."""
    period = 2 * UI
    if stop is not None:
        begin = LATCH_START + delay - 30e-12
        points = [(0.0, 0)]
        for cycle in range(int(np.ceil((stop - begin) / period)) + 1):
            at = begin + cycle * period
            points += [(at, 0), (at + 60e-12, 1), (at + UI, 1), (at + UI + 60e-12, 0)]
        high = " ".join(f"{t:.5e} {vdd - SWING + SWING * level:.4f}" for t, level in points)
        low = " ".join(f"{t:.5e} {vdd - SWING * level:.4f}" for t, level in points)
        return [f"bs_ck_p s_ck_p 0 {behavioural_pwl(high)}", f"bs_ck_n s_ck_n 0 {behavioural_pwl(low)}"]
    return [f"vs_ck_p s_ck_p 0 pulse({vdd - SWING} {vdd} {LATCH_START + delay - 30e-12:.4e} 60p 60p {UI - 60e-12:.4e} {period:.4e})",
            f"vs_ck_n s_ck_n 0 pulse({vdd} {vdd - SWING} {LATCH_START + delay - 30e-12:.4e} 60p 60p {UI - 60e-12:.4e} {period:.4e})"]


def pwl_text(points):
    return " ".join(f"{t:.5e} {v:.6f}" for t, v in points)


def latch_stimulus(folder, vdd, delay=0.0):
    """Clock at 1.25 GHz, first rise delay after LATCH_START; data bits centred on both clock edges.

    delay is the data path's own delay from its input to the demux12, so the bits reach the latch
    centred on the clock. Each amplitude takes four bits (+a, +a, -a, -a), so every decision of a
    latch opposes its last. The sources go on into the slow triangle of latch_ramp, as they did when
    one run took both, but the run stops one clock period after the last decision that
    latch_sensitivity reads.
    """
    levels = [0.0] * 4
    for amplitude in LATCH_MV:
        levels += [amplitude, amplitude, -amplitude, -amplitude]
    common = vdd - 0.275
    points_p, points_n = [(0.0, common)], [(0.0, common)]
    for k in range(1, len(levels)):
        at = LATCH_START - 4 * UI + k * UI - UI / 2
        for points, sign in ((points_p, 1), (points_n, -1)):
            points += [(at - EDGE / 2, common + sign * 5e-4 * levels[k - 1]), (at + EDGE / 2, common + sign * 5e-4 * levels[k])]
    ramp = [(at - delay, mv) for at, mv in latch_ramp(delay)]
    for points, sign in ((points_p, 1), (points_n, -1)):
        points += [(at, common + sign * 5e-4 * mv) for at, mv in ramp]
    stop = LATCH_START + delay + (2 * len(LATCH_MV) + 3) * 2 * UI
    release = LATCH_START + delay + DIVIDER_RELEASE
    lines = [f".tran 20p {stop:.4e}",
             f"vrst rst 0 pwl(0 {vdd} {release - 50e-12:.5e} {vdd} {release + 50e-12:.5e} 0)",
             f"bs_d_p s_d_p 0 {behavioural_pwl(pwl_text(points_p))}", f"bs_d_n s_d_n 0 {behavioural_pwl(pwl_text(points_n))}",
             *clock_sources(vdd, delay, stop)]
    (folder / "latch_stimulus.spice").write_text("\n".join(lines) + "\n")


def ramp_stimulus(folder, vdd, delay=0.0):
    """The same clock with the slow triangle alone, starting RAMP_LEAD after the first clock rise;
    returns the triangle's breakpoints at the latch."""
    span = RAMP_MV - RAMP_CLIP * 2 * UI * 2 * RAMP_MV / RAMP_LEG
    ramp = latch_ramp(delay, LATCH_START + delay + RAMP_LEAD, span)
    common = vdd - 0.275
    sources = []
    for name, sign in (("p", 1), ("n", -1)):
        points = [(0.0, common + sign * 5e-4 * ramp[0][1])] + [(at - delay, common + sign * 5e-4 * mv) for at, mv in ramp]
        sources.append(f"vs_d_{name} s_d_{name} 0 pwl({pwl_text(points)})")
    stop = ramp[-1][0] + 2 * UI
    lines = [f".tran 20p {stop:.4e} 0 100p", *sources, *clock_sources(vdd, delay, stop)]
    (folder / "ramp_stimulus.spice").write_text("\n".join(lines) + "\n")
    return ramp


def latch_decisions(time, clock_volts, output, begin, end):
    """(rise, decision) of every rising clock in [begin, end); each decision is read from the output
    just before the next rise."""
    rises = crossings(time, clock_volts, 0.0, +1)
    inside = np.flatnonzero((rises >= begin) & (rises < end))
    if inside.size < 2 or inside[-1] + 1 >= rises.size:
        raise ExtractionError(f"the latch clock rose {inside.size} times from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    return rises[inside], np.interp(rises[inside + 1] - 20e-12, time, output)


def latch_sensitivity(time, clock_volts, output, amplitudes=LATCH_MV, start=LATCH_START, share=0.5):
    """Input in mV above which every decision reaches share of the full output, by log interpolation.

    The decision on the bit at a rising clock is read from the latch output just before the next
    rising clock.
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
    if passing.all():
        return float(amplitudes[0])
    # near its threshold a latch with memory decides either way, so the band ends at the last failure
    first = int(np.flatnonzero(~passing)[-1]) + 1
    if first == len(amplitudes) - 1:
        raise ExtractionError("the latch decides right only at the largest input")
    below, above = amplitudes[first - 1], amplitudes[first]
    fraction = (share - ratio[first - 1]) / (ratio[first] - ratio[first - 1])
    return float(np.exp(np.log(below) + fraction * (np.log(above) - np.log(below))))


def trip_point(inputs, decisions, rising):
    """Input in mV where the decisions of one leg of the ramp change sign, halfway between the last
    decision of the old sign and the first of the new; the leg must start on the old sign and change once."""
    ones = np.asarray(decisions) > 0
    if not np.isfinite(decisions).all():
        raise ExtractionError("a latch decision on the ramp is not a number")
    changes = np.flatnonzero(ones[1:] != ones[:-1])
    leg = "rising" if rising else "falling"
    if ones[0] == rising or changes.size != 1:
        raise ExtractionError(f"the latch output changes {changes.size} times on the {leg} ramp from {'zero' if rising else 'one'}, once needed")
    k = changes[0]
    return 0.5 * (inputs[k] + inputs[k + 1])


def latch_hysteresis(time, clock_volts, output, ramp):
    """Half the distance in mV between the trip points of the slow ramp's rising and falling legs.

    The path holds its last decision until its input passes the hysteresis either way, so this is
    the static band of the decision; an output that trips early on either leg reads negative and fails.
    """
    times = [at for at, _ in ramp]
    values = [mv for _, mv in ramp]
    trips = []
    for leg, rising in ((0, True), (1, False)):
        rises, decisions = latch_decisions(time, clock_volts, output, times[leg], times[leg + 1])
        trips.append(trip_point(np.interp(rises, times, values), decisions, rising))
    band = 0.5 * (trips[0] - trips[1])
    if band < 0:
        raise ExtractionError(f"the latch trips at {trips[0]:.2f} mV rising and {trips[1]:.2f} mV falling")
    return float(band)


def divider_start(time, output, release):
    """Time from the reset's release to the divider's first output edge."""
    after = time > release
    started = crossings(time[after], output[after])
    if started.size == 0:
        raise ExtractionError("the divider does not start after its reset is released")
    return float(started[0] - release)


def sampler(folder, environment, vdd, delay):
    """Sampler sensitivity and hysteresis in mV at its own input, and the divider's start in s."""
    latch_stimulus(folder, vdd, delay)
    simulate(folder, "latch.sp", environment)
    time, columns = table(folder / "latch.txt", ["ck", "qe", "div"])
    start = LATCH_START + delay
    sensitivity = latch_sensitivity(time, columns["ck"], columns["qe"], start=start)
    divider = divider_start(time, columns["div"], start + DIVIDER_RELEASE)

    # static trip points
    ramp = ramp_stimulus(folder, vdd, delay)
    simulate(folder, "ramp.sp", environment)
    time, columns = table(folder / "ramp.txt", ["ck", "qe"])
    return sensitivity, latch_hysteresis(time, columns["ck"], columns["qe"], ramp), divider


# far die delays and deskew

FAR_START = 1e-9


def far_timing(half):
    """(period, first code change, segment, stop) of the far-path run.

    Each code holds for a segment and is measured on the two clock edges of its first period.
    The code changes 200 ps before a source edge, so that an edge never crosses the deskew while its
    code changes: the second measured edge has 600 ps (full rate) or 1400 ps (half rate) to pass
    before the next change. At half rate the edge takes 554 to 675 ps from the pad to the deskew's
    output at typ, so a segment of one period (600 ps left) switched the code under it.
    """
    period = 4 * UI if half else 2 * UI
    codes = FAR_START + 3 * period - 200e-12
    segment = 1.5 * period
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


def far_delays(time, columns, half):
    """Deskew table (relative to code 0) and the clock's delay at code 8, in s, and for every code the
    delays to the rising and to the falling crossing at the first demux12 (rise, fall).

    Each code's delay is the mean of the two edges of its first period, one each way at the demux12.
    """
    period, codes, segment, stop = far_timing(half)
    at, delay = edge_delays(time, columns["pad_ck"], columns["pin_ck"], FAR_START - period / 4)
    rise, fall = [], []
    for code in range(16):
        inside = (at >= codes + code * segment) & (at < codes + code * segment + period)
        pins = at[inside] + delay[inside]
        slopes = np.interp(pins + 5e-12, time, columns["pin_ck"]) - np.interp(pins - 5e-12, time, columns["pin_ck"])
        if pins.size != 2 or slopes[0] * slopes[1] >= 0:
            raise ExtractionError(f"code {code} has {pins.size} clock edges at the demux12, one each way needed")
        rise.append(delay[inside][slopes > 0][0])
        fall.append(delay[inside][slopes < 0][0])
    rise, fall = np.array(rise), np.array(fall)
    per_code = 0.5 * (rise + fall)
    return {"deskew": per_code - per_code[0], "clock": per_code[8], "rise": rise, "fall": fall}


def wrapped(value, cycle):
    return np.asarray(value, float) - cycle * np.round(np.asarray(value, float) / cycle)


def edge_centres(rise, fall, data_delay, latch_phase, tx_offset, ui):
    """Each clock edge at the first demux12 against the eye centre at its latch input, in s (+ = late).

    The forwarded clock leaves the near die tx_offset after a data bit's centre and reaches the latch
    after its own delay (rise or fall, from the far-path run), and the data's edges reach the latch
    input data_delay plus latch_phase after the pad's bit boundaries (pulse run's pattern). Both lines
    see the same channel. The two edges sample alternate bits, each on its own master.
    """
    return (wrapped(tx_offset + np.asarray(rise) - data_delay - latch_phase, ui),
            wrapped(tx_offset + np.asarray(fall) - data_delay - latch_phase, ui))


def far_path(folder, environment, vdd, half):
    farpath_stimulus(folder, vdd, half)
    simulate(folder, "farpath.sp", environment, label=f"farpath {'half' if half else 'full'}")
    mode = "half" if half else "full"
    (folder / f"farpath_{mode}.txt").write_bytes((folder / "farpath.txt").read_bytes())
    time, columns = table(folder / "farpath.txt", ["pad_ck", "pin_ck"])
    return far_delays(time, columns, half)


# near die clock

TXCLOCK_FROM = 3.2e-9


def circular_phase(times, period):
    """Mean phase of events within a period, in s from 0, taken on the circle."""
    if len(times) < 4:
        raise ExtractionError("too few edges to take a phase from")
    vector = np.exp(2j * np.pi * np.asarray(times) / period).mean()
    if abs(vector) < 0.9:
        raise ExtractionError("the edges are spread over the period and have no common phase")
    return float(np.angle(vector) / (2 * np.pi) * period)


def clock_offset(time, data, clock, start=TXCLOCK_FROM, ui=UI):
    """Forwarded clock edges against the data eye centre (half a UI after its edges), within +-ui/2."""
    inside = time >= start
    data_phase = circular_phase(crossings(time[inside], data[inside]), ui)
    clock_phase = circular_phase(crossings(time[inside], clock[inside]), ui)
    offset = clock_phase - data_phase - ui / 2
    return float(offset - ui * np.round(offset / ui))


def tx_clock(folder, environment):
    simulate(folder, "txclock.sp", environment)
    time, columns = table(folder / "txclock.txt", ["tx", "txck"])
    return clock_offset(time, columns["tx"], columns["txck"])


# bias settling

NEAR_LANE = {"mcml_mux2": 3, "cml_predrv": 1, "cml_driver": 1}
NEAR_CLOCK = {"clk_rx_in": 2, "tx_itree": 1, "mcml_div2": 1, "tx_ck625tree": 1, "tx_qbranch": 1, "mcml_mux2": 1,
              "cml_predrv": 1, "cml_driver": 1}
FAR_LANE = {"rx_amp": 1, "rx_replica": 1, "demux12": 1, "demux12 units=4 ckunits=8": 2, "cml2cmos": 4}
OPTIONAL = {"rx_replica"}
FAR_CLOCK = {"fclk_amp": 1, "rx_ck1250tree": 1, "mcml_div2": 1, "rx_ck625tree": 1}
LANES = 8
UNIT = ("sg13_lv_nmos", 4e-6, 0.5e-6)
CAP_PER_UM2 = 1.5e-15
EN_AT = 5e-9
BIAS_STOP = 200e-9


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt]?)", text.strip().lower())
    if not match:
        raise ValueError(text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale[match.group(2)]


def evaluate(text, parameters):
    """A device value: a number or a {} expression of the subcircuit's parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
        for name, value in sorted(parameters.items(), key=lambda item: -len(item[0])):
            expression = re.sub(rf"\b{name}\b", repr(value), expression)
        if not re.fullmatch(r"[-+*/().\deE\s]+", expression):
            raise ValueError(text)
        return float(eval(expression))
    return spice_number(text)


def subcircuits(text):
    """Every top-level .subckt of a netlist: name to (ports, parameters, cards, local subcircuits)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, stack = {}, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            body = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            stack.append((words[1].lower(), body, {k.lower(): spice_number(v) for k, v in defaults.items()}, [], {}))
        elif words[0].lower() == ".ends":
            if not stack:
                raise ExtractionError(f"netlist: .ends without .subckt ({line[:40]})")
            name, *entry = stack.pop()
            (stack[-1][4] if stack else found)[name] = tuple(entry)
        elif stack:
            stack[-1][3].append(line)
    if stack:
        raise ExtractionError(f"netlist: subcircuit {stack[-1][0]} has no .ends")
    return found


def tail_load(library, name, parameters=None, bias_ports=("VBN",), depth=0):
    """(tail units, cap_cmim on bias nets in F) that one block hangs on its bias ports.

    A net is on the bias line when it is a bias port, is joined to one through an rsil (a local gate
    filter) or a switch's channel (a gated tail), or is the gate of a unit device. Every sg13_lv_nmos with its gate on the
    bias line counts as units by its gate area against the unit's, and the search goes down into
    every subcircuit through the ports that meet the bias line.
    """
    if name not in library:
        raise ExtractionError(f"block {name} is not in the netlist")
    if depth > 8:
        raise ExtractionError(f"block {name} nests too deep")
    ports, defaults, cards, local = library[name]
    scope = library | local
    values = defaults | (parameters or {})
    parsed = []
    for card in cards:
        words = card.split()
        settings = {k.lower(): v for k, v in (word.split("=", 1) for word in words if "=" in word)}
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        parsed.append((card, settings, nodes, nodes[-1] if nodes else ""))

    def size(card, settings, key, default=None):
        try:
            return evaluate(settings[key] if key in settings or default is None else default, values)
        except (KeyError, ValueError, SyntaxError) as error:
            raise ExtractionError(f"{name}: cannot size {card[:60]!r} ({error})") from None

    wanted = {port.upper() for port in bias_ports}
    bias = {port.lower() for port in ports if port.upper() in wanted}
    for card, settings, nodes, model in parsed:
        if model == UNIT[0] and len(nodes) == 5:
            if abs(size(card, settings, "w") - UNIT[1]) < 1e-9 and abs(size(card, settings, "l") - UNIT[2]) < 1e-9:
                bias.add(nodes[1])
    supplies = {"vdd", "vss", "0"}
    grown = True
    while grown:
        grown = False
        for card, settings, nodes, model in parsed:
            if model == "rsil" and len(nodes) == 4:
                joined = {nodes[0], nodes[1]}
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nodes) == 5:
                joined = {nodes[0], nodes[2]}
            else:
                continue
            if joined & bias and not joined <= bias and not joined & supplies:
                bias |= joined
                grown = True

    units, capacitance = 0.0, 0.0
    for card, settings, nodes, model in parsed:
        if model == UNIT[0] and len(nodes) == 5 and nodes[1] in bias:
            area = size(card, settings, "w") * size(card, settings, "l") * size(card, settings, "m", "1")
            units += area / (UNIT[1] * UNIT[2])
        elif model == "cap_cmim" and len(nodes) == 3 and {nodes[0], nodes[1]} & bias:
            capacitance += size(card, settings, "w") * size(card, settings, "l") * 1e12 * CAP_PER_UM2 * size(card, settings, "m", "1")
        elif model in scope:
            child_ports = scope[model][0]
            reached = [port for port, node in zip(child_ports, nodes) if node in bias]
            if reached and len(nodes) - 1 != len(child_ports):
                raise ExtractionError(f"{name}: {card[:60]!r} does not match the ports of {model}")
            if reached:
                inner = {k: size(card, settings, k) for k in settings}
                inner_units, inner_caps = tail_load(scope, model, inner, reached, depth + 1)
                units += inner_units
                capacitance += inner_caps
    return units, capacitance


def die_load(library, blocks):
    """Tail units and bias-line caps of blocks, each keyed as its instance card ends: a name and
    any parameters (demux12 units=4)."""
    units, capacitance = 0.0, 0.0
    for key, count in blocks.items():
        block, *settings = key.split()
        if block in OPTIONAL and block not in library:
            continue
        try:
            parameters = {name.lower(): spice_number(value) for name, value in (word.split("=", 1) for word in settings)}
        except ValueError:
            raise ExtractionError(f"cannot read the parameters of {key!r}") from None
        block_units, block_caps = tail_load(library, block, parameters)
        units += count * block_units
        capacitance += count * block_caps
    return int(round(units)), capacitance


def bias_loads(netlist_text):
    """Load cards for both dies: clock-path units on the die's VBN, every lane behind its lane_gate."""
    library = subcircuits(netlist_text)
    cards = []
    for die, lane, clock_path in (("n", NEAR_LANE, NEAR_CLOCK), ("f", FAR_LANE, FAR_CLOCK)):
        lane_units, lane_caps = die_load(library, lane)
        clock_units, clock_caps = die_load(library, clock_path)
        if lane_units < 1 or clock_units < 1:
            raise ExtractionError(f"no tail units found on the {'near' if die == 'n' else 'far'} die")
        cards += [f"xclock_{die} dload vbn_{die} 0 0 sg13_lv_nmos w=4u l=0.5u m={clock_units}",
                  f"cclock_{die} vbn_{die} 0 {clock_caps:.4e}"]
        for k in range(LANES):
            branch = "lane_" + die if k == 0 else f"lane{k}_{die}"
            if "lane_gate" in library:
                cards.append(f"xgate{k}_{die} vbn_{die} en {branch} vdd 0 lane_gate")
            else:
                cards.append(f"rgate{k}_{die} vbn_{die} {branch} 1")
            cards += [f"xunits{k}_{die} dload {branch} 0 0 sg13_lv_nmos w=4u l=0.5u m={lane_units}",
                      f"cunits{k}_{die} {branch} 0 {lane_caps:.4e}"]
    return "\n".join(cards) + "\n"


def settle_time(time, volts, start, band=0.01):
    """Time from start until volts stays within band of its final value; the run must end settled."""
    final = volts[-1]
    tail = time >= time[-1] - 10e-9
    if final <= 0 or np.ptp(volts[tail]) > 0.2 * band * final:
        raise ExtractionError(f"bias line still moving at the end of the run ({np.ptp(volts[tail]) * 1e3:.2f} mV in 10 ns)")
    outside = np.flatnonzero(np.abs(volts - final) > band * final)
    if outside.size == 0 or time[outside[-1]] < start:
        raise ExtractionError("the bias line does not move after EN")
    return float(time[min(outside[-1] + 1, time.size - 1)] - start)


def bias_settling(folder, environment, netlist):
    (folder / "bias_loads.spice").write_text(bias_loads(Path(netlist).read_text()))
    simulate(folder, "bias.sp", environment, {"EN_AT": f"{EN_AT:.4e}", "EN_END": f"{EN_AT + 200e-12:.4e}", "STOP": f"{BIAS_STOP:.4e}"})
    time, columns = table(folder / "bias.txt", ["v(vbn_n)", "v(vbn_f)", "v(lane_n)", "v(lane_f)"])
    start = EN_AT + 100e-12
    near = max(settle_time(time, columns["v(vbn_n)"], start), settle_time(time, columns["v(lane_n)"], start))
    far = max(settle_time(time, columns["v(vbn_f)"], start), settle_time(time, columns["v(lane_f)"], start))
    return near, far


# corner and cells

def corner_inputs(corner, folder, header=None, netlist=None):
    """(header, netlist, vdd, environment) for the runs: signoff's, or built from the locked corners and cells/."""
    sys.path.insert(0, str(ROOT / "tools"))
    import ngrun

    environment = dict(os.environ)
    if header is None or netlist is None:
        if corner not in ngrun.corners():
            raise ExtractionError(f"no corner {corner}; corners are {', '.join(ngrun.corners())}")
        header, netlist = folder / "header.spice.in", folder / "cells.spice.in"
        header.write_text(ngrun.header(corner))
        netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
    if "SPICE_USERINIT_DIR" not in environment:
        ngrun.spiceinit(folder)
        environment |= {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    if os.environ.get("SIGNOFF_VDD"):
        vdd = float(os.environ["SIGNOFF_VDD"])
    elif corner in ngrun.corners():
        vdd = float(ngrun.corners()[corner]["vdd"])
    else:
        raise ExtractionError(f"no supply for corner {corner}: SIGNOFF_VDD is not set and the corner is not in the locked limits")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ExtractionError(f"no file {path}")
    return Path(header), Path(netlist), vdd, environment


INPUTS = ("cells/*.spice", "model/decks/*", "model/extract.py", "channel/channel.spice", "benches/lane_loads.spice",
          "tools/ngrun.py", "signoff/spalatch.limits.toml")


def inputs_digest():
    """SHA-256 over the files that the block runs read from this tree, in a fixed order."""
    digest = hashlib.sha256()
    for pattern in INPUTS:
        paths = sorted(ROOT.glob(pattern))
        if not paths:
            raise ExtractionError(f"no input {pattern}")
        for path in paths:
            digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "no git checkout"


JITTER_RMS_PS = 3.0
JITTER_NOTE = ("jitter_rms_ps is stated, not simulated: ngspice's devices are silent in transient, and 3 ps rms "
               "is taken for the forwarded clock against its data")


def number(value):
    return f"{value:.6g}"


def parameter_text(corner, values, cpu_seconds, runs=()):
    """The parameter file: one key a line, values separated by spaces."""
    lines = [f"# model/extract.py at corner {corner} from commit {commit()}, {cpu_seconds:.0f} CPU s of ngspice",
             f"# inputs {inputs_digest()}",
             *([("# CPU s and Newton iterations of each block run: "
                 + ", ".join(f"{label} {seconds:.1f}" + (f" ({count})" if count is not None else "") for label, seconds, count in runs))]
               if runs else []),
             "# pulses: V at the RX pad for a +1 symbol (half the change from the low level), sample spu is the",
             "# centre of the data bit at the pad; pulse_clock is in the same frame, its bit starting at that centre",
             "# dac_mv (dac_mv_half in half-speed mode), offset_sigma_mv and noise_rms_mv are referred to the pad, latch_sens_mv",
             "# and latch_hyst_mv to the sampler input",
             f"# {JITTER_NOTE}",
             f"corner {corner}", f"ui_ps {UI * 1e12:g}", f"spu {SPU}"]
    for name in ("pulse_victim", "pulse_agg1", "pulse_agg2", "pulse_clock", "pulse_victim_half", "pulse_agg1_half", "pulse_agg2_half"):
        samples = values[name]
        lines.append(f"{name} {len(samples)} " + " ".join(f"{v:.6f}" for v in samples))
    lines.append("rx_gain " + number(values["rx_gain"]))
    for name in ("dac_mv", "dac_mv_half"):
        lines.append(f"{name} " + " ".join(f"{v:.3f}" for v in values[name]))
    for name in ("offset_sigma_mv", "latch_sens_mv", "latch_hyst_mv"):
        lines.append(f"{name} {number(values[name])}")
    for name in ("deskew_ps", "deskew_ps_half"):
        lines.append(f"{name} " + " ".join(f"{v:.2f}" for v in values[name]))
    lines.append("# front_delay_ps: pad comparator crossing to the demux12 input's crossing, rising edges after 1, 2 and 3 or")
    lines.append(f"# more zeros, then falling edges after as many ones; rms about the table {values['front_spread_ps']:.2f} ps"
                 f" (full rate) and {values['front_spread_ps_half']:.2f} ps (half rate)")
    for name in ("front_delay_ps", "front_delay_ps_half"):
        lines.append(f"{name} " + " ".join(f"{v:.2f}" for v in values[name]))
    lines.append("# centre_*: far-path runs, each clock edge against its own master's eye centre at the demux12 input")
    lines.append("# for codes 0 to 15 (+ = clock late); the model does not read them")
    for name in ("centre_rise_ps", "centre_fall_ps", "centre_half_rise_ps", "centre_half_fall_ps"):
        lines.append(f"{name} " + " ".join(f"{v:.2f}" for v in values[name]))
    for name in ("far_clock_ps", "far_data_ps", "far_clock_ps_half", "far_data_ps_half", "latch_centre_ps",
                 "latch_centre_ps_half", "tx_clock_offset_ps", "bias_settle_ns_near", "bias_settle_ns_far",
                 "div_start_ns", "jitter_rms_ps", "noise_rms_mv"):
        lines.append(f"{name} {number(values[name])}")
    return "\n".join(lines) + "\n"


KEYS = ["pulse_victim", "pulse_agg1", "pulse_agg2", "pulse_clock", "pulse_victim_half", "pulse_agg1_half", "pulse_agg2_half",
        "rx_gain", "dac_mv", "dac_mv_half", "offset_sigma_mv", "latch_sens_mv", "latch_hyst_mv", "deskew_ps", "deskew_ps_half",
        "front_delay_ps", "front_delay_ps_half", "front_spread_ps", "front_spread_ps_half", "centre_rise_ps",
        "centre_fall_ps", "centre_half_rise_ps", "centre_half_fall_ps", "far_clock_ps",
        "far_data_ps", "far_clock_ps_half", "far_data_ps_half", "latch_centre_ps", "latch_centre_ps_half",
        "tx_clock_offset_ps", "bias_settle_ns_near", "bias_settle_ns_far", "div_start_ns", "jitter_rms_ps", "noise_rms_mv"]


def check(values):
    """Every key present, every value a finite number, the tables of the right length."""
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ExtractionError(f"no value for {', '.join(missing)}")
    lengths = {"dac_mv": 32, "dac_mv_half": 32, "deskew_ps": 16, "deskew_ps_half": 16, "front_delay_ps": 2 * FRONT_RUNS,
               "front_delay_ps_half": 2 * FRONT_RUNS, "centre_rise_ps": 16, "centre_fall_ps": 16,
               "centre_half_rise_ps": 16, "centre_half_fall_ps": 16}
    for key in KEYS:
        value = np.atleast_1d(np.asarray(values[key], float))
        if not np.isfinite(value).all():
            raise ExtractionError(f"{key} is not finite")
        if key in lengths and value.size != lengths[key]:
            raise ExtractionError(f"{key} has {value.size} values, {lengths[key]} needed")


def extract(folder, header, netlist, vdd, environment, steps):
    values = {}
    path = None
    frames = {}
    if "pulse" in steps:
        for half, suffix in ((False, ""), (True, "_half")):
            found, delays = pulses(folder, environment, vdd, half)
            values |= found
            values[f"far_data_ps{suffix}"] = delays["data"] * 1e12
            frames[half] = (delays["frame"], delays["data"])
            if not half:
                path = delays["after_amplifier"]
    if "amplifier" in steps:
        values |= amplifier(folder, environment)
    if "mismatch" in steps:
        values["offset_sigma_mv"] = offset_sigma(folder, environment, header)
    if "sampler" in steps:
        if path is None:
            raise ExtractionError("the sampler run needs the pulse run before it for the data path's delay")
        sensitivity, hysteresis, start = sampler(folder, environment, vdd, path)
        values["latch_sens_mv"] = sensitivity
        values["latch_hyst_mv"] = hysteresis
        values["div_start_ns"] = start * 1e9
        if "amplifier" not in steps:
            raise ExtractionError("the front end's table needs the amplifier's gain")
        # the latch input turns when the pad passes the dynamic band, as on a bit after an opposite one
        level = 1e-3 * sensitivity / values["rx_gain"]
        for half, suffix in ((False, ""), (True, "_half")):
            delays, phase, spread = front_end(folder, half, *frames[half], level)
            values[f"front_delay_ps{suffix}"] = delays * 1e12
            values[f"latch_centre_ps{suffix}"] = phase * 1e12
            values[f"front_spread_ps{suffix}"] = spread * 1e12
    if "txclock" in steps:
        values["tx_clock_offset_ps"] = tx_clock(folder, environment) * 1e12
    if "far" in steps:
        for half, suffix in ((False, ""), (True, "_half")):
            found = far_path(folder, environment, vdd, half)
            values[f"deskew_ps{suffix}"] = found["deskew"] * 1e12
            values[f"far_clock_ps{suffix}"] = found["clock"] * 1e12
            if all(f"{key}{suffix}" in values for key in ("latch_centre_ps", "far_data_ps")) and "tx_clock_offset_ps" in values:
                rise, fall = edge_centres(found["rise"], found["fall"], values[f"far_data_ps{suffix}"] * 1e-12,
                                          values[f"latch_centre_ps{suffix}"] * 1e-12, values["tx_clock_offset_ps"] * 1e-12,
                                          (2 if half else 1) * UI)
                values[f"centre{suffix}_rise_ps"] = rise * 1e12
                values[f"centre{suffix}_fall_ps"] = fall * 1e12
    if "bias" in steps:
        near, far = bias_settling(folder, environment, netlist)
        values["bias_settle_ns_near"], values["bias_settle_ns_far"] = near * 1e9, far * 1e9
    values["jitter_rms_ps"] = JITTER_RMS_PS
    return values


STEPS = ("pulse", "amplifier", "mismatch", "sampler", "txclock", "far", "bias")


def make(corner, folder, header=None, netlist=None):
    """Run every block run at the corner in folder and write folder/params.txt; return its path.

    header and netlist are signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, or None to build both
    from the locked corners and cells/.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd, environment = corner_inputs(corner, folder, header, netlist)
    link(folder, header, netlist)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    RUNS.clear()
    values = extract(folder, header, netlist, vdd, environment, STEPS)
    check(values)
    path = folder / "params.txt"
    path.write_text(parameter_text(corner, values, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before, RUNS))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--dir", help="run folder (default build/run/extract-CORNER, or $SIGNOFF_DIR/extract)")
    parser.add_argument("--only", help="comma-separated steps for design work; the values are printed, no file is written")
    args = parser.parse_args()
    steps = STEPS if not args.only else tuple(args.only.split(","))
    unknown = [step for step in steps if step not in STEPS]
    if unknown:
        sys.stderr.write(f"extract: no step {', '.join(unknown)}; steps are {', '.join(STEPS)}\n")
        return 2
    signoff = "SIGNOFF_DIR" in os.environ
    folder = Path(args.dir or (Path(os.environ["SIGNOFF_DIR"]) / "extract" if signoff else ROOT / "build/run" / f"extract-{args.corner}"))
    try:
        if signoff and not (os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")):
            raise ExtractionError("SIGNOFF_DIR is set but SIGNOFF_HEADER or SIGNOFF_NETLIST is not")
        header = os.environ["SIGNOFF_HEADER"] if signoff else None
        netlist = os.environ["SIGNOFF_NETLIST"] if signoff else None
        if args.only:
            folder = folder.resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header, netlist, vdd, environment = corner_inputs(args.corner, folder, header, netlist)
            link(folder, header, netlist)
            for name, value in extract(folder, header, netlist, vdd, environment, steps).items():
                print(name, np.round(np.atleast_1d(value), 5).tolist())
        else:
            Path(args.out).write_text(make(args.corner, folder, header, netlist).read_text())
    except ExtractionError as error:
        sys.stderr.write(f"extract: {error}\n")
        return 1
    print(f"extract_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
