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
from model import bathtub, params, simulate

ROOT = simulate.ROOT
LOGIC = [ROOT / "rtl" / name for name in ("near_top.sv", "far_top.sv")]
PER_UI = 32
EYE_LANE = 3
EYE_START_UI = 64
EYE_PERIODS = 3
PATTERN = prbs.prbs7(127)


class BenchError(RuntimeError):
    pass


def parameter_file(corner, folder, header, netlist):
    """The parameter file for the corner, from the block runs at that corner (model/extract.py)."""
    from model import extract

    try:
        return Path(extract.make(corner, folder / "extract", header, netlist))
    except extract.ExtractionError as error:
        raise BenchError(f"extraction at {corner} failed: {error}") from None


def model_eye(parameter_path, folder):
    """Lane 3's pad waveform under the lane bench's pattern: (time in s, volts), 32 samples a UI.

    The waveform starts EYE_START_UI after the first bit and holds EYE_PERIODS periods of PRBS7.
    """
    folder = Path(folder)
    # the eye testbench holds no logic, so Icarus runs it in less time than Verilator builds it
    runner = simulate.build([*simulate.MODEL, ROOT / "model/tb_eye.sv"], "tb_eye", folder, "icarus")
    words = (EYE_START_UI + EYE_PERIODS * 127) // 8 + 4
    simulate.run(runner, folder, [f"+params={parameter_path}", "+pad_dump=pad.txt", f"+pad_lane={EYE_LANE}",
                                  f"+words={words}"], "eye.log")
    data = np.loadtxt(folder / "pad.txt", ndmin=2)
    first, last = EYE_START_UI * PER_UI, (EYE_START_UI + EYE_PERIODS * 127) * PER_UI
    if data.shape[1] != 2 or data.shape[0] < last:
        raise BenchError(f"the model wrote {data.shape[0]} pad samples, {last} needed")
    time, volts = data[first:last, 0], data[first:last, 1]
    np.savetxt(folder / "model_eye.txt", np.column_stack([time, volts]), fmt="%.6e",
               header=f"model pad waveform, lane {EYE_LANE}, PRBS7, {PER_UI} samples a UI: time_s volts")
    return time, volts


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


def train(parameter_path, folder, values):
    """Cold training, a wake and a mode switch on the model with the logic; the figures it prints."""
    missing = [str(path.relative_to(ROOT)) for path in LOGIC if not path.exists()]
    if missing:
        raise BenchError(f"training not run: the logic is not in this tree ({', '.join(missing)})")
    sources = [ROOT / line.strip() for line in (ROOT / "rtl/files.f").read_text().splitlines()
               if line.strip() and not line.startswith("#")]
    runner = simulate.build([*simulate.MODEL, *sources, ROOT / "model/tb_train.sv"], "tb_train", folder)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--dir")
    parser.add_argument("--params", help="parameter file to use instead of extracting one at the corner")
    args = parser.parse_args()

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

        time, volts = model_eye(path.resolve(), folder / "eye")
        found, (phases, rates) = eye_figures(values, time, volts)
        np.savetxt(folder / "eye" / "bathtub.txt", np.column_stack([phases, rates]), fmt="%.6e",
                   header="phase_ui error_rate")
        figures |= found
        figures |= train(path.resolve(), folder / "train", values)

        # The margin is taken at the trained clock: twice its distance to the nearer wall of the bathtub,
        # so a code that samples off centre gets less than the whole opening.
        at = params.sampling_offset_ps(values, int(figures["deskew_code"])) / values["ui_ps"]
        early, late = bathtub.distances(phases, rates, at)
        figures |= {"sampling_phase_ui": at, "early_margin_ui": early, "late_margin_ui": late,
                    "margin_ui": 2 * min(early, late)}
    except (BenchError, simulate.SimulationError, params.ParameterError, ValueError, OSError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        sys.stderr.write(f"model: {error}\n")
        return 1

    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
