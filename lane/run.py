"""The lane bench: benches/lane.sp at one corner, with its stimulus, bit compare, eye, energy and retiming margins.

The deck runs on the codes that the logic trains on the real-number model at the same corner: the
full-rate deskew code and lane 3's offset code. The model's pad eye of lane 3 under the same PRBS7 is
measured as the transistor eye is, and both eye figures are compared.

Under signoff (SIGNOFF_DIR set) it works in that folder on $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Run by hand, `python -m lane.run --corner typ` takes the corner from the locked limits and the cells
from cells/; `--standin a,b` swaps those blocks for their behavioural stand-ins in standin/.
`--half-at slow,typ` goes on, at those corners, to run the deck in half-speed mode in the subfolder
half, on the half-rate codes of the same training, and prints its PRBS and retiming figures prefixed
half_.
`--idle` runs the same deck for a few ns with EN low on both dies and prints the idle power instead,
once after each of two operating-point ramps.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lane import energy, eye, margins, prbs, waves
from model import params as model_params
from model import run as model_run
from model import simulate as model_simulate

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
UI = 400e-12
WORD = 8 * UI
PERIOD = prbs.prbs7(127)

# The run starts from the operating point with the clocks parked and RST held. RST releases both
# dividers at 3.1 ns, in a low phase of I at the dividers, and CK625 then starts. RESET_B of the word
# flip-flops is released midway between two rising CK625 edges at the word flip-flop, and the near
# word clock first rises at 8.8 ns.
T_RESET = 3.1e-9
T_RELEASE = 7.95e-9
T_FIRST_WORD_EDGE = 8.8e-9
T_MAX_STEP = 20e-12
T_COMPARE = 20.2e-9

WORDS_COMPARED = 32
T_STOP = T_COMPARE + (WORDS_COMPARED + 1) * WORD
WORDS_SENT = int(T_STOP / WORD) + 4


@dataclass(frozen=True)
class Rate:
    """Stimulus timing of one data rate. clock_steepness is k_ck of the deck's clock sources, which
    keeps their edges at 40 ps; aggressor_phase is the neighbours' first bit edge, and aggressor_swing
    their drivers' swing a leg, halved with the tail in half-speed mode."""
    ui: float
    reset: float
    release: float
    first_word_edge: float
    compare: float
    words_compared: int
    aggressor_phase: float
    clock_steepness: float
    aggressor_swing: float = 0.3
    half_mode: int = 0

    @property
    def word(self):
        return 8 * self.ui

    @property
    def stop(self):
        return self.compare + (self.words_compared + 1) * self.word

    @property
    def words_sent(self):
        return int(self.stop / self.word) + 4


FULL = Rate(UI, T_RESET, T_RELEASE, T_FIRST_WORD_EDGE, T_COMPARE, WORDS_COMPARED, 150e-12, 7)

# Half-speed mode, placed as at full rate from a half-rate run at slow with deskew code 10. The far
# clock's first periods after the start are uneven, so RST is released later, at 6.06 ns, in the
# second low phase of I that both dividers share. RESET_B of the word flip-flops follows midway
# between two rising CK625 edges at the word flip-flop, and the near word clock first rises at 14.4 ns.
# The compare window opens as many words after that edge as at full rate.
HALF_FIRST_WORD_EDGE = 14.4e-9
HALF = Rate(800e-12, 6.06e-9, 12.38e-9, HALF_FIRST_WORD_EDGE,
            HALF_FIRST_WORD_EDGE + 2 * (T_COMPARE - T_FIRST_WORD_EDGE), 16, 300e-12, 14, aggressor_swing=0.15,
            half_mode=1)

# idle: EN low on both dies, the input clocks running for four periods after the first
IDLE_STOP = 4e-9
SUPPLIES = ("itx", "itxc", "irx", "irxc")

# Idle is read after two operating-point ramps, (largest step, ramp time), which must agree. A node
# that floats in idle keeps whatever its ramp left it, so the two figures then differ.
IDLE_RAMPS = {"a": (2.5e-10, 2e-7), "b": (2.5e-10, 5e-8)}

# Ramps of the operating point, (largest step, ramp time) tried in turn. Whether a step gets through
# depends on the codes as well as the corner: 0.5 ns failed at typ with deskew code 10 and offset
# code +1, where 0.25 ns converged. The last is the 1 us ramp that every corner has passed.
OP_RAMPS = ((2.5e-10, 2e-7), (1.25e-10, 2e-7), (1.25e-10, 1e-6))
OP_LINE = "optran 1 0 0 2.5e-10 2e-7 2e-7"

# ngspice's progress lines, shown on standard error every PROGRESS_STEP of simulated time
REFERENCE = re.compile(rb"Reference value :\s*(\S+)")
PROGRESS_STEP = 10e-9


def tx_word_bits(count):
    """Word n carries serial bits 8n to 8n+7 of the PRBS7 stream, bit D_k at serial place 8n+k."""
    stream = prbs.prbs7(8 * count)
    return stream.reshape(count, 8)


EDGE_SHAPE = 0.5 - 0.5 * np.cos(np.pi * np.arange(9) / 8)


def smooth_pwl(levels, times, span):
    """pwl() arguments of a behavioural source that steps through levels at times, each edge a raised
    cosine in eight segments, span wide. A behavioural source sets no breakpoints."""
    points = [(0.0, levels[0])]
    for at, before, after in zip(times, levels[:-1], levels[1:]):
        if after != before:
            points += zip(at + span * (np.arange(9) / 8 - 0.5), before + (after - before) * EDGE_SHAPE)
    return ", ".join(f"{t:.5e}, {v:.4f}" for t, v in points)


def aggressor_pwl(bits, phase, vdd, swing=0.3, edge=40e-12, ui=UI):
    """Leg voltages of a CML-like source with 50 ohm legs, edge from 10 to 90 %: the high leg at VDD,
    the low one swing under."""
    bits = np.asarray(bits)
    times = phase + ui * np.arange(1, bits.size)
    high, low = vdd, vdd - swing
    leg_p = smooth_pwl(np.where(bits == 1, high, low), times, edge / 0.59)
    leg_n = smooth_pwl(np.where(bits == 1, low, high), times, edge / 0.59)
    return leg_p, leg_n


def stimulus(folder, vdd, deskew_code, offset_code=0, enable=True, stop=None, rate=FULL):
    """Word bits, neighbour lanes and codes as sources; the words change midway between word clock edges.

    At full rate half_mode and t_q keep the deck's own values, so the full-rate text is as it always was.
    """
    words = tx_word_bits(rate.words_sent)
    lines = [f".param half_mode=1 t_q={rate.ui / 2:.4e}"] if rate.half_mode else []
    lines += [
        f".param t_reset={rate.reset:.4e} t_release={rate.release:.4e} enable={int(enable)}",
        f".param vcm_ck=0.6 vsw_ck=0.2 t_ck=25p w_ck={2 * np.pi / (2 * rate.ui):.6e} k_ck={rate.clock_steepness:g}",
        f".tran 2p {rate.stop if stop is None else stop:.4e} 0 {T_MAX_STEP:.4e}",
    ]
    changes = rate.first_word_edge + (np.arange(1, len(words)) - 0.5) * rate.word
    for k in range(8):
        lines += [f"bword{k} wd{k} 0 v = v(ramp)*pwl(time, {smooth_pwl(vdd * words[:, k], changes, 50e-12)})", f"rword{k} wd{k} w{k} 200"]

    bits = int(rate.stop / rate.ui) + 2
    aggressor_1 = prbs.prbs15(bits + 1000)[1000:]
    aggressor_2 = prbs.prbs15(bits + 9000)[9000:]
    for name, bits_of in (("agg1", aggressor_1), ("agg2", aggressor_2)):
        leg_p, leg_n = aggressor_pwl(bits_of, rate.aggressor_phase, vdd, swing=rate.aggressor_swing, ui=rate.ui)
        lines += [f"b{name}p {name}_p_src 0 v = v(ramp)*pwl(time, {leg_p})", f"b{name}n {name}_n_src 0 v = v(ramp)*pwl(time, {leg_n})"]
    lines += [f"vds{k} ds{k} 0 {vdd if deskew_code >> k & 1 else 0}" for k in range(4)]
    sign, magnitude = int(offset_code < 0), abs(offset_code)
    lines += [f"vos{k} os{k} 0 {vdd if magnitude >> k & 1 else 0}" for k in range(5)]
    lines.append(f"vos5 os5 0 {vdd if sign else 0}")
    (folder / "stimulus.spice").write_text("\n".join(lines) + "\n")


def check_word_clock(time, clock, vdd, rate=FULL):
    """The near word clock must rise within 0.8 ns of where the word sources expect it."""
    rising = time[np.flatnonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2))]
    rising = rising[rising > rate.release]
    if rising.size < 4:
        raise ValueError("the near word clock does not run")
    late = (rising - rate.first_word_edge + rate.word / 2) % rate.word - rate.word / 2
    if np.abs(late).max() > 0.8e-9:
        raise ValueError(f"the near word clock is {late[np.argmax(np.abs(late))] * 1e9:.2f} ns off the word sources' timing")


def received_words(time, columns, vdd, start, count=WORDS_COMPARED):
    """Word registers read as lane/margins.py reads them, with the count of mid-level samples."""
    registers = [columns[f"v(q{k})"] for k in range(8)]
    samples = margins.word_samples(time, columns["v(fck312)"], registers, vdd / 2, start, count)
    undecided = int(np.count_nonzero((samples > 0.3 * vdd) & (samples < 0.7 * vdd)))
    return (samples > vdd / 2).astype(np.int8), undecided


def compare_words(words, undecided):
    """Errors of the word registers against PRBS7, read as rx_gearbox reads them: register bit k is
    serial bit k of its byte, bit 0 first. The stream may start at any bit, and no other order counts."""
    errors, bits, _ = prbs.compare(np.asarray(words).reshape(-1), PERIOD)
    return errors + undecided, bits


def tx_pad_errors(time, tx, start, stop):
    """Bits at the TX pad, sampled at the eye centre, against PRBS7: a check of the launch order."""
    centre = eye.align(time, tx, PERIOD, UI, start, stop)
    first = int(np.ceil((start - centre) / UI)) + 1
    count = int((stop - centre) / UI) - first - 1
    samples = np.interp(centre + (first + np.arange(count)) * UI, time, tx)
    return prbs.compare((samples > 0).astype(np.int8), PERIOD)[0]


def clock_offset_ps(time, tx, txck, start, stop):
    """Forwarded clock's crossings against the data eye centre at the TX pad, in ps, within +-200."""
    return eye.phase_offset(time, tx, txck, UI, start, stop) * 1e12


def word_figures(folder, vdd, rate=FULL):
    """PRBS7 errors and bits compared at the far word registers."""
    time, columns = waves.read(folder / "lane_words.txt", ["v(fck312)", "v(ck312)", *(f"v(q{k})" for k in range(8))])
    check_word_clock(time, columns["v(ck312)"], vdd, rate)
    words, undecided = received_words(time, columns, vdd, rate.compare, rate.words_compared)
    errors, bits = compare_words(words, undecided)
    return {"prbs7_errors": errors, "prbs7_bits": bits}


def measure(folder, vdd):
    time, analog = waves.read(folder / "lane_analog.txt", ["tx", "rx", "txck", "itx", "itxc", "irx", "irxc", "ra", "rck"])
    figures = word_figures(folder, vdd)
    stop = time[-1] - UI
    height, width = eye.measure(time, analog["rx"], PERIOD, UI, T_COMPARE, stop)
    figures["eye_height_mv"] = height * 1e3
    figures["eye_width_ui"] = width
    supplies = {name: (vdd, analog[name]) for name in SUPPLIES}
    figures["energy_pj_per_bit"] = energy.per_bit(time, supplies, T_COMPARE, stop, 1 / UI) * 1e12
    for name in supplies:
        figures[f"power_{name[1:]}_mw"] = energy.per_bit(time, {name: supplies[name]}, T_COMPARE, stop, 1.0) * 1e3
    figures["tx_pad_errors"] = tx_pad_errors(time, analog["tx"], T_COMPARE, stop)
    figures["clock_offset_ps"] = clock_offset_ps(time, analog["tx"], analog["txck"], T_COMPARE, stop)
    figures["sampling_offset_ps"] = eye.phase_offset(time, analog["ra"], analog["rck"], UI, T_COMPARE, stop) * 1e12
    figures |= latch_figures(folder / "lane_analog.txt")
    return figures


def latch_figures(path, start=T_COMPARE):
    """The first demux12's two clock edges against the eyes of their own bits at the latch input, in ps.

    Xmaster_e takes the bits at the rise of ckp - ckn and Xmaster_o those at its fall.
    """
    time, analog = waves.read(path, ["ra", "rck"])
    found = eye.latch_timing(time, analog["ra"], analog["rck"], UI, start, time[-1] - UI)
    figures = {"latch_eye_width_ps": found["width"] * 1e12}
    for edge in ("rise", "fall"):
        figures[f"latch_eye_width_{edge}_ps"] = found[edge]["width"] * 1e12
        figures[f"centre_{edge}_ps"] = found[edge]["centre"] * 1e12
        figures[f"margin_early_{edge}_ps"] = found[edge]["early"] * 1e12
        figures[f"margin_late_{edge}_ps"] = found[edge]["late"] * 1e12
    return figures


def retiming_margins(folder, vdd, rate=FULL):
    """Setup and hold at the four retiming boundaries and the far word order, as the block benches define them."""
    return margins.measure(folder / "lane_margins.txt", vdd, tx_word_bits(rate.words_sent), rate.first_word_edge,
                           rate.word, rate.compare, rate.words_compared, rank2_span=2 * rate.ui)


def logic_codes(found, lane=model_run.EYE_LANE, half=False):
    """(deskew code, the lane's offset code) of the full-rate or half-rate code set that training on the
    model found."""
    names = ("deskew_code_half", f"offset_code_half_{lane}") if half else ("deskew_code", f"offset_code_{lane}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"training on the model gave no {', '.join(missing)}")
    deskew, offset = (found[name] for name in names)
    if deskew != int(deskew) or not 0 <= deskew <= 15:
        raise ValueError(f"deskew code {deskew:g} is not one of 0 to 15")
    if offset != int(offset) or not -31 <= offset <= 31:
        raise ValueError(f"offset code {offset:g} is not one of -31 to 31")
    return int(deskew), int(offset)


def error_pct(model, transistor):
    """100 |model - transistor| / transistor, for an eye figure that is open on transistors."""
    if not (np.isfinite(model) and np.isfinite(transistor)):
        raise ValueError("an eye figure is not a number")
    if transistor <= 0:
        raise ValueError(f"the transistor eye figure is {transistor:g}, so the model has nothing to agree with")
    return 100 * abs(model - transistor) / transistor


MARGINS = tuple(f"{side}_{edge}" for edge in ("rise", "fall") for side in ("early", "late"))


def model_margins(found):
    """The model's latch margins from what run_model returned."""
    if "latch_margins" not in found:
        raise ValueError("the model gave no latch margins, so the margins at the latch input have nothing to "
                         "agree with (the transistor figures above stand)")
    return found["latch_margins"]


def compare_margins(figures, model):
    """Each model margin's distance from the transistor margin, in percent of the transistor eye width at
    the latch input, and the worst of the four."""
    width = figures.get("latch_eye_width_ps", np.nan)
    if not np.isfinite(width) or width <= 0:
        raise ValueError(f"the transistor eye at the latch input is {width:g} ps wide, so the model has nothing to agree with")
    if not isinstance(model, dict):
        raise ValueError("the model's latch margins are not a table of named figures")
    compared = {}
    for name in MARGINS:
        if f"{name}_ps" not in model:
            raise ValueError(f"the model's latch margins hold no {name}_ps")
        if f"margin_{name}_ps" not in figures:
            raise ValueError(f"the transistor figures hold no margin_{name}_ps")
        try:
            ours, theirs = float(figures[f"margin_{name}_ps"]), float(model[f"{name}_ps"])
        except (TypeError, ValueError):
            raise ValueError(f"the {name} margin is not a number") from None
        if not (np.isfinite(ours) and np.isfinite(theirs)):
            raise ValueError(f"the {name} margin is not a number")
        compared[f"model_margin_{name}_ps"] = theirs
        compared[f"margin_{name}_err_pct"] = 100 * abs(theirs - ours) / width
    compared["margin_err_pct"] = max(compared[f"margin_{name}_err_pct"] for name in MARGINS)
    return compared


def run_model(folder, corner, header, netlist):
    """Block runs at the corner, the model's pad eye of lane 3 and training with the logic, in folder.

    Returns the training figures, with the model's latch margins at the trained codes under
    latch_margins, and the pad waveform (time, volts).
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    path = model_run.parameter_file(corner, folder, header, netlist).resolve()
    values = model_params.read(path)
    if values["corner"] != corner:
        raise ValueError(f"{path} was made at {values['corner']}, not at {corner}")
    time, volts = model_run.model_eye(path, folder / "eye")
    found = model_run.train(path, folder / "train", values)
    deskew, offset = logic_codes(found)
    found["latch_margins"] = model_run.latch_margins(path, folder / "latch", deskew, WORDS_COMPARED * 8, offset)
    found["model_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return found, time, volts


def compare_model(figures, time, volts):
    """The model's pad eye, measured exactly as the transistor eye, and its distance from it."""
    height, width = eye.measure(time, volts, PERIOD, UI, time[0], time[-1])
    return {
        "model_eye_height_mv": height * 1e3,
        "model_eye_width_ui": width,
        "model_height_err_pct": error_pct(height * 1e3, figures["eye_height_mv"]),
        "model_width_err_pct": error_pct(width, figures["eye_width_ui"]),
    }


def netlist_text(standins):
    """Every block of cells/, with the named ones (or "all") taken from standin/ instead."""
    blocks = {path.stem for path in (ROOT / "cells").glob("*.spice")}
    if "all" in standins:
        standins = [path.stem for path in (ROOT / "standin").glob("*.spice") if path.stem != "primitives"]
    blocks |= set(standins)
    parts = [(ROOT / "standin/primitives.spice").read_text()] if standins else []
    for name in sorted(blocks):
        parts.append((ROOT / ("standin" if name in standins else "cells") / f"{name}.spice").read_text())
    return "\n".join(parts)


def link(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in (("header.spice", header), ("cells.spice", netlist)):
        target = folder / name
        if target.resolve() != Path(source).resolve():
            target.unlink(missing_ok=True)
            target.symlink_to(Path(source).resolve())


def prepare(folder, header, netlist, vdd, deskew_code, op_ramp=OP_RAMPS[0], **options):
    link(folder, header, netlist)
    (folder / "stdcells.spice").write_text(f".include {STDCELLS}\n")
    deck = (ROOT / "benches/lane.sp").read_text().replace("$ROOT", str(ROOT))
    if deck.count(OP_LINE) != 1:
        raise ValueError(f"benches/lane.sp does not hold the line '{OP_LINE}' once")
    step, ramp = op_ramp
    (folder / "lane.sp").write_text(deck.replace(OP_LINE, f"optran 1 0 0 {step:.4g} {ramp:.4g} {ramp:.4g}"))
    stimulus(folder, vdd, deskew_code, **options)


class OperatingPointError(RuntimeError):
    pass


def run_deck(folder, header, netlist, vdd, deskew_code, environment, **options):
    """Prepare and run the lane deck, with the next operating-point ramp each time one fails.

    Returns the (step, ramp time) that got through, in s.
    """
    rate = options.get("rate", FULL)
    stop = options.get("stop") or rate.stop
    for ramp in OP_RAMPS:
        prepare(folder, header, netlist, vdd, deskew_code, op_ramp=ramp, **options)
        model_run.progress(f"lane: {'half-rate' if rate.half_mode else 'transistor'} deck at deskew code {deskew_code}, "
                           f"operating point ramped over {ramp[1] * 1e9:g} ns in steps of {ramp[0] * 1e12:g} ps")
        try:
            simulate(folder, "lane.sp", environment, stop)
            return ramp
        except OperatingPointError as error:
            failed = error
            (folder / "lane.log").rename(folder / f"lane-op-{ramp[0] * 1e12:.0f}ps-{ramp[1] * 1e9:.0f}ns.log")
    raise failed


def run_half(folder, header, netlist, vdd, found, environment, figures):
    """The deck in half-speed mode on the half-rate codes of the training in found. Its figures go into
    figures as they come, prefixed half_, so that a failure still shows those found before it."""
    def add(items):
        figures.update((f"half_{name}", value) for name, value in items.items())

    deskew, offset = logic_codes(found, half=True)
    add({"deskew_code": deskew, "offset_code": offset})
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    step, ramp = run_deck(folder, header, netlist, vdd, deskew, environment, offset_code=offset, rate=HALF)
    add({"cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before,
         "op_step_ps": step * 1e12, "op_ramp_ns": ramp * 1e9})
    add(word_figures(folder, vdd, HALF))
    add(retiming_margins(folder, vdd, HALF))


def idle_power(folder, vdd):
    """Mean power of the four counted supplies over whole periods of the input clocks, in mW."""
    time, analog = waves.read(folder / "lane_analog.txt", SUPPLIES)
    start, stop = IDLE_STOP - 4 * 2 * UI, IDLE_STOP
    figures = {f"power_{name[1:]}_mw": energy.per_bit(time, {name: (vdd, analog[name])}, start, stop, 1.0) * 1e3 for name in SUPPLIES}
    figures["power_mw"] = sum(figures.values())
    return figures


def run_idle(folder, header, netlist, vdd, environment):
    """The idle deck once for each ramp of IDLE_RAMPS, each in its own folder; their figures combined."""
    powers, cpu = {}, {}
    for name, ramp in IDLE_RAMPS.items():
        ramp_folder = folder / f"ramp_{name}"
        prepare(ramp_folder, header, netlist, vdd, 0, op_ramp=ramp, enable=False, stop=IDLE_STOP)
        model_run.progress(f"lane: idle deck, operating point ramped over {ramp[1] * 1e9:g} ns")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        simulate(ramp_folder, "lane.sp", environment, IDLE_STOP)
        cpu[f"cpu_ramp_{name}_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        powers[name] = idle_power(ramp_folder, vdd)
    return idle_figures(powers) | cpu


def idle_figures(powers):
    """The worst ramp's figures, each ramp's total and their spread in percent of the lower one."""
    if set(powers) != set(IDLE_RAMPS):
        raise ValueError(f"idle figures for ramps {sorted(powers)}, expected {sorted(IDLE_RAMPS)}")
    totals = {name: found["power_mw"] for name, found in powers.items()}
    if not all(np.isfinite(total) and total > 0 for total in totals.values()):
        raise ValueError(f"idle power not positive after every ramp: {totals}")
    worst = max(totals, key=totals.get)
    figures = dict(powers[worst])
    for name, (_, ramp) in IDLE_RAMPS.items():
        figures[f"power_ramp_{name}_mw"] = totals[name]
        figures[f"op_ramp_{name}_ns"] = ramp * 1e9
    figures["power_spread_pct"] = 100 * (max(totals.values()) - min(totals.values())) / min(totals.values())
    return figures


def reference_time(line):
    """The simulated time of one of ngspice's progress lines in s, or None for any other line."""
    match = REFERENCE.search(line)
    if match:
        try:
            return float(match.group(1))
        except ValueError:
            pass
    return None


def step_count(at):
    """Whole PROGRESS_STEPs in a time, counted in ps so that 30 ns is exactly three."""
    return round(at * 1e12) // round(PROGRESS_STEP * 1e12)


def watch(stream, stop=None):
    """Read ngspice's standard output to its end and return it, printing the simulated time as it goes.

    A time that goes back belongs to a new analysis, and its progress starts again.
    """
    chunks, pending, shown = [], b"", None
    while chunk := stream.read1(65536):
        chunks.append(chunk)
        lines = re.split(rb"[\r\n]", pending + chunk)
        pending = lines.pop()
        for line in lines:
            at = reference_time(line)
            if at is not None and (shown is None or at < shown or step_count(at) > step_count(shown)):
                shown = at
                model_run.progress(f"lane: {at * 1e9:.1f} ns simulated" + (f" of {stop * 1e9:.1f}" if stop else ""))
    return b"".join(chunks)


def keep_progress(folder):
    """Take norefvalue out of the folder's start-up file, so that ngspice prints the progress lines that
    watch() reads. signoff's own start-up file sets it, so a run under signoff shows no simulated time."""
    path = folder / ".spiceinit"
    lines = [line for line in path.read_text().splitlines() if line.split()[:2] != ["set", "norefvalue"]]
    path.write_text("\n".join(lines) + "\n")


def simulate(folder, deck, environment, stop=None):
    """Run ngspice on the deck in folder and write its log beside it. stop is the run's end, for the progress lines."""
    with subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE) as process:
        standard_error = []
        reader = threading.Thread(target=lambda: standard_error.append(process.stderr.read()))
        reader.start()
        output = watch(process.stdout, stop)
        reader.join()
        returncode = process.wait()
    # the same text as a run captured in text mode, with every carriage return as a line end
    log = (output + standard_error[0]).decode(errors="replace").replace("\r\n", "\n").replace("\r", "\n")
    (folder / f"{Path(deck).stem}.log").write_text(log)
    if "Transient op failed" in log:
        raise OperatingPointError(f"the operating point's ramp failed in {folder}/{deck}")
    trouble = re.findall(r"(?m)^.*(?:\bError\b|\berror:|Timestep too small|simulation\(s\) aborted|Unable to open).*$", log)
    if returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed in {folder}/{deck}: {(trouble or [f'exit {returncode}'])[0].strip()[:200]}")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--dir")
    parser.add_argument("--standin", default="", help="blocks to replace by behavioural stand-ins, comma-separated")
    parser.add_argument("--idle", action="store_true", help="a short run with EN low on both dies, for the idle power")
    parser.add_argument("--half-at", default="", metavar="CORNERS",
                        help="corners, comma-separated, at which the half-rate deck runs after the full-rate one")
    args = parser.parse_args()
    standins = [name for name in args.standin.split(",") if name]

    sys.path.insert(0, str(ROOT / "tools"))
    import ngrun

    half_at = [name for name in args.half_at.split(",") if name]
    unknown = sorted(set(half_at) - set(ngrun.corners()))
    if unknown:
        parser.error(f"--half-at names {', '.join(unknown)}, which the locked limits do not hold")
    if half_at and args.idle:
        parser.error("--half-at does not go with --idle")

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        environment = dict(os.environ)
    else:
        corner = ngrun.corners()[args.corner]
        folder = Path(args.dir or ROOT / "build/run" / f"{'idle' if args.idle else 'lane'}-{args.corner}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice.in").write_text(ngrun.header(args.corner))
        (folder / "cells.spice.in").write_text(netlist_text(standins))
        header, netlist = folder / "header.spice.in", folder / "cells.spice.in"
        vdd = corner["vdd"]
        ngrun.spiceinit(folder)
        keep_progress(folder)
        environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}

    figures = {}
    try:
        if args.idle:
            figures = run_idle(folder, header, netlist, vdd, environment)
        else:
            # Stand-ins have no model, so the codes then come from the block runs of cells/.
            model_inputs = (None, None) if standins else (header, netlist)
            found, model_time, model_volts = run_model(folder / "model", args.corner, *model_inputs)
            deskew, offset = logic_codes(found)
            figures |= {"deskew_code": deskew, "offset_code": offset, "model_cpu_s": found["model_cpu_s"]}
            step, ramp = run_deck(folder, header, netlist, vdd, deskew, environment, offset_code=offset)
            figures |= {"op_step_ps": step * 1e12, "op_ramp_ns": ramp * 1e9}
            figures |= measure(folder, vdd)
            figures |= compare_model(figures, model_time, model_volts)
            figures |= retiming_margins(folder, vdd)
            figures |= compare_margins(figures, model_margins(found))
            if args.corner in half_at:
                run_half(folder / "half", header, netlist, vdd, found, environment, figures)
    except (RuntimeError, ValueError, OSError, model_params.ParameterError, model_simulate.SimulationError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        sys.stderr.write(f"lane: {error}\n")
        return 1
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
