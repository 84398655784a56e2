"""The model bench: the real-number model of the slice with the logic, at one corner.

Under signoff (SIGNOFF_DIR set) it works in that folder and reads $SIGNOFF_NETLIST. Run by hand,
`python -m model.run --corner typ` works in build/run/model-typ. The parameter file comes from the
block runs at the corner, or from `--params FILE`.
"""
import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from lane import eye, prbs
from model import bathtub, latch, params, simulate

ROOT = simulate.ROOT
LOGIC = [ROOT / "rtl" / name for name in ("near_top.sv", "far_top.sv")]
PER_UI = 32
EYE_LANE = 3
EYE_START_UI = 64
EYE_PERIODS = 3
PATTERN = prbs.prbs7(127)


class BenchError(RuntimeError):
    pass


def progress(text):
    """Print a stage as it starts on standard error, because signoff reads the figures from standard output."""
    print(text, file=sys.stderr, flush=True)


def parameter_file(corner, folder, header, netlist):
    """The parameter file for the corner, from the block runs at that corner (model/extract.py)."""
    from model import extract

    progress(f"model: block runs at {corner}")
    try:
        return Path(extract.make(corner, folder / "extract", header, netlist))
    except extract.ExtractionError as error:
        raise BenchError(f"extraction at {corner} failed: {error}") from None


def eye_run(parameter_path, folder, bits, deskew_code=8, offset_code=0, offsets=True):
    """The eye testbench for bits after EYE_START_UI: lane 3's pad dump and its latch input's dump."""
    folder = Path(folder)
    progress(f"model: eye run, {bits} bits at deskew code {deskew_code}, offset code {offset_code}")
    # the eye testbench holds no logic, so Icarus runs it in less time than Verilator builds it
    runner = simulate.build([*simulate.MODEL, ROOT / "model/tb_eye.sv"], "tb_eye", folder, "icarus")
    words = (EYE_START_UI + bits) // 8 + 4
    options = [f"+params={parameter_path}", "+pad_dump=pad.txt", "+latch_dump=latch.txt", f"+pad_lane={EYE_LANE}",
               f"+words={words}", f"+deskew={deskew_code}", f"+offset_code={offset_code}"]
    simulate.run(runner, folder, options + ([] if offsets else ["+no_offsets"]), "eye.log")


def model_eye(parameter_path, folder, deskew_code=8, offset_code=0):
    """Lane 3's pad waveform under the lane bench's pattern: (time in s, volts), 32 samples a UI.

    The waveform starts EYE_START_UI after the first bit and holds EYE_PERIODS periods of PRBS7. The
    pad does not depend on the codes, which set lane 3's latch input in the same run (eye/latch.txt).
    """
    folder = Path(folder)
    eye_run(parameter_path, folder, EYE_PERIODS * 127, deskew_code, offset_code)
    data = np.loadtxt(folder / "pad.txt", ndmin=2)
    first, last = EYE_START_UI * PER_UI, (EYE_START_UI + EYE_PERIODS * 127) * PER_UI
    if data.shape[1] != 2 or data.shape[0] < last:
        raise BenchError(f"the model wrote {data.shape[0]} pad samples, {last} needed")
    time, volts = data[first:last, 0], data[first:last, 1]
    np.savetxt(folder / "model_eye.txt", np.column_stack([time, volts]), fmt="%.6e",
               header=f"model pad waveform, lane {EYE_LANE}, PRBS7, {PER_UI} samples a UI: time_s volts")
    return time, volts


def latch_window(folder, bits):
    """Edges and samples of eye/latch.txt, and the bits of the window that the pad eye also takes."""
    edges, samples = latch.read(Path(folder) / "latch.txt")
    first = int(samples[:, 0].min()) + EYE_START_UI
    return edges, samples, first, first + bits - 1


def latch_margins(parameter_path, folder, deskew_code, bits=256, offset_code=0):
    """The model's timing margins at the first demux12's latch input, in ps, for the lane's comparison.

    parameter_path is the model's parameter file at the corner and folder the run folder (made if
    needed). Lane 3 carries the lane bench's PRBS7 between PRBS15 neighbours, at deskew_code and with
    offset_code (-31 to 31, the lane's trim) and no drawn offset, as the transistor lane has none.
    bits is the number of bits compared, after the first EYE_START_UI. Each sample is taken at the far
    clock's instant without jitter. Returns early_rise_ps, late_rise_ps, early_fall_ps and
    late_fall_ps: for the samples of the clock's rising (falling) crossing, the smallest time from a
    data edge that starts the sampled bit to the sample (early) and from the sample to the edge that
    ends it (late). A margin is negative when the sample lies outside its bit.
    """
    if not 0 <= int(deskew_code) <= 15 or not -31 <= int(offset_code) <= 31 or int(bits) < 16:
        raise BenchError(f"deskew code {deskew_code}, offset code {offset_code} or {bits} bits is out of range")
    folder = Path(folder)
    eye_run(Path(parameter_path).resolve(), folder, int(bits), int(deskew_code), int(offset_code), offsets=False)
    edges, samples, first, last = latch_window(folder, int(bits))
    return latch.margins(edges, samples, first, last)


def eye_figures(values, time, volts):
    """Eye height and width as the lane bench measures them, and the bathtub's opening at 1e-12."""
    ui = values["ui_ps"] * 1e-12
    height, width = eye.measure(time, volts, PATTERN, ui, time[0], time[-1])
    loss = (np.diff(values["dac_mv"]).max() / 2 + values["latch_sens_mv"] / values["rx_gain"]) * 1e-3
    phases, rates = bathtub.curve(volts, PER_UI, PATTERN, values["jitter_rms_ps"] / values["ui_ps"],
                                  values["noise_rms_mv"] * 1e-3, loss)
    return {
        "model_eye_height_mv": height * 1e3,
        "model_eye_width_ui": width,
        "bathtub_opening_ui": bathtub.opening(phases, rates),
        "jitter_rms_ps": values["jitter_rms_ps"],
        "noise_rms_mv": values["noise_rms_mv"],
        "margin_loss_mv": loss * 1e3,
    }, (phases, rates)


def settle_cycles(values, host_ps=6400.0, far_bus_ps=6200.0):
    """Bus cycles each die holds its divider reset after EN: past its own bias settling, and the near
    die a cycle past the far die, so that the far divider is free before the clock starts."""
    far = math.ceil(values["bias_settle_ns_far"] * 1e3 / far_bus_ps) + 1
    near = max(math.ceil(values["bias_settle_ns_near"] * 1e3 / host_ps), math.ceil(far * far_bus_ps / host_ps)) + 1
    if max(near, far) > 63:
        raise BenchError(f"bias settling of {values['bias_settle_ns_near']:g} and {values['bias_settle_ns_far']:g} ns "
                         "is past the 63-cycle settle register")
    return near, far


def train_sources():
    """The logic of both dies, the model and the training testbench."""
    logic = [ROOT / line.strip() for line in (ROOT / "rtl/files.f").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    return [*simulate.MODEL, *logic, ROOT / "model/tb_train.sv"]


def train(parameter_path, folder, values):
    """Cold training, a wake and a mode switch on the model with the logic; the figures it prints."""
    missing = [str(path.relative_to(ROOT)) for path in LOGIC if not path.exists()]
    if missing:
        raise BenchError(f"training not run: the logic is not in this tree ({', '.join(missing)})")
    progress("model: building the training testbench")
    runner = simulate.build(train_sources(), "tb_train", folder)
    progress("model: training on the model")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    near, far = settle_cycles(values)
    text = simulate.run(runner, folder, [f"+params={parameter_path}", "+seed=1", "+trace=trace.txt",
                                         f"+settle_near={near}", f"+settle_far={far}"], "train.log")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            figures[name.strip()] = float(value)
    if "wake_word_clocks" not in figures or figures.get("train_failures", 1) != 0:
        raise BenchError(f"training on the model failed, see {folder / 'train.log'}")
    figures["train_cpu_s"] = cpu
    return figures


def latch_figures(values, folder, code):
    """Timing at lane 3's latch input at the trained code, from the eye run's dump.

    The margin is twice the distance from the trained clock to the nearer wall of the latch input's
    bathtub at 1e-12 under the stated jitter, so a code that samples off centre gets less than the
    whole opening. Each edge's centre is half its mean early margin less its mean late one, which is
    where the mean of the data edges puts the eye centre (+ = clock late).
    """
    edges, samples, first, last = latch_window(folder, EYE_PERIODS * 127)
    _, rising, early, late = latch.sample_margins(edges, samples, first, last)
    before, after = latch.walls(early, late, values["jitter_rms_ps"])
    ui = values["ui_ps"]
    found = {"sampling_phase_ui": params.sampling_offset_ps(values, code) / ui,
             "early_margin_ui": before / ui, "late_margin_ui": after / ui, "margin_ui": 2 * min(before, after) / ui}
    for name, value in latch.margins(edges, samples, first, last).items():
        found[f"latch_{name}"] = value
    for edge, chosen in zip(latch.EDGES, (rising, ~rising)):
        found[f"centre_{edge}_ps"] = 0.5 * (np.nanmean(early[chosen]) - np.nanmean(late[chosen]))
    return found


def report(figures, bench, error=None):
    """Print the figures as signoff reads them and return the exit status.

    After an error the figures found so far are printed and the error goes to standard error; a
    run that ends well also prints its CPU seconds.
    """
    if error is None:
        figures["cpu_s"] = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                            + resource.getrusage(resource.RUSAGE_SELF).ru_utime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if error is not None:
        sys.stderr.write(f"{bench}: {error}\n")
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--dir")
    parser.add_argument("--params", help="parameter file to use instead of extracting one at the corner")
    parser.add_argument("--build-only", action="store_true",
                        help="build the training testbench under build/verilator for the benches, and stop")
    args = parser.parse_args()

    if args.build_only:
        try:
            print(f"training testbench: {simulate.prebuild(train_sources(), 'tb_train')}")
        except (simulate.SimulationError, OSError) as error:
            sys.stderr.write(f"model: {error}\n")
            return 1
        return 0

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        folder = Path(args.dir or ROOT / "build/run" / f"model-{args.corner}").resolve()
        header = netlist = None
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        if netlist is not None and ".subckt" not in netlist.read_text().lower():
            raise BenchError(f"{netlist} holds no subcircuit")
        path = Path(args.params) if args.params else parameter_file(args.corner, folder, header, netlist)
        values = params.read(path)
        print(f"# model at {args.corner} from {path} (corner {values['corner']})")
        if values["corner"] != args.corner:
            raise BenchError(f"{path} was made at {values['corner']}, not at {args.corner}")

        figures |= train(path.resolve(), folder / "train", values)
        code = int(figures["deskew_code"])
        time, volts = model_eye(path.resolve(), folder / "eye", code, int(figures[f"offset_code_{EYE_LANE}"]))
        found, (phases, rates) = eye_figures(values, time, volts)
        np.savetxt(folder / "eye" / "bathtub.txt", np.column_stack([phases, rates]), fmt="%.6e",
                   header="phase_ui error_rate")
        figures |= found
        figures |= latch_figures(values, folder / "eye", code)
        # the block runs' clock edges against the latch input's eye at the trained codes
        half_code = int(figures["deskew_code_half"])
        figures["block_centre_rise_ps"] = values["centre_rise_ps"][code]
        figures["block_centre_fall_ps"] = values["centre_fall_ps"][code]
        figures["centre_half_rise_ps"] = values["centre_half_rise_ps"][half_code]
        figures["centre_half_fall_ps"] = values["centre_half_fall_ps"][half_code]
    except (BenchError, simulate.SimulationError, params.ParameterError, ValueError, OSError) as error:
        return report(figures, "model", error)
    return report(figures, "model")


if __name__ == "__main__":
    sys.exit(main())
