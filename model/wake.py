"""The wake bench: the model's training testbench at typ, with both dies' bias settling from a fresh
bias block run on the present cells and every other parameter from model/params/typ.txt.

Under signoff (SIGNOFF_DIR set) it works in that folder on $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Run
by hand, `python -m model.wake` works in build/run/wake and builds both from the locked corners and
cells/, as model/extract.py does.
"""
import argparse
import math
import os
import sys
from pathlib import Path

from model import extract, params, run, simulate

CORNER = "typ"
TYP_PARAMS = run.ROOT / "model/params/typ.txt"
BIAS_KEYS = ("bias_settle_ns_near", "bias_settle_ns_far")


def merged(text, settling):
    """The parameter file's text with each bias settling line holding the new figure in ns."""
    if sorted(settling) != sorted(BIAS_KEYS):
        raise run.BenchError(f"the bias run gave {', '.join(sorted(settling)) or 'nothing'}, "
                             f"not {' and '.join(BIAS_KEYS)}")
    for key, value in settling.items():
        if not (math.isfinite(value) and value > 0):
            raise run.BenchError(f"{key} from the bias run is {value}, not a positive time")

    lines, seen = [], set()
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] in settling:
            if words[0] in seen:
                raise run.BenchError(f"{words[0]} is given twice in the parameter file")
            if len(words) != 2:
                raise run.BenchError(f"{words[0]} holds {len(words) - 1} values in the parameter file, not one")
            line = f"{words[0]} {settling[words[0]]:.6g}"
            seen.add(words[0])
        lines.append(line)
    missing = [key for key in BIAS_KEYS if key not in seen]
    if missing:
        raise run.BenchError(f"the parameter file has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def bias_run(folder, header=None, netlist=None):
    """Near and far bias settling in ns from model/extract.py's bias step at typ."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist, vdd, environment = extract.corner_inputs(CORNER, folder, header, netlist)
        extract.link(folder, header, netlist)
        values = extract.extract(folder, header, netlist, vdd, environment, ("bias",))
    except extract.ExtractionError as error:
        raise run.BenchError(f"bias block run failed: {error}") from None
    return {key: values[key] for key in BIAS_KEYS if key in values}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    else:
        folder = Path(args.dir or run.ROOT / "build/run/wake").resolve()
        header = netlist = None
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        corner = os.environ.get("SIGNOFF_CORNER", CORNER)
        if corner != CORNER:
            raise run.BenchError(f"the wake bench runs at {CORNER} only, not at {corner}")
        if "SIGNOFF_DIR" in os.environ:
            if not (header and netlist):
                raise run.BenchError("SIGNOFF_DIR is set but SIGNOFF_HEADER or SIGNOFF_NETLIST is not")
            if ".subckt" not in Path(netlist).read_text().lower():
                raise run.BenchError(f"{netlist} holds no subcircuit")

        settling = bias_run(folder / "bias", header, netlist)
        figures |= settling
        text = merged(TYP_PARAMS.read_text(), settling)
        path = folder / "params.txt"
        path.write_text(f"# {' and '.join(BIAS_KEYS)} from the bias block run in {folder / 'bias'}, "
                        f"the rest from {TYP_PARAMS}\n" + text)
        values = params.read(path)
        if values["corner"] != CORNER:
            raise run.BenchError(f"{TYP_PARAMS} was made at {values['corner']}, not at {CORNER}")

        figures["settle_cycles_near"], figures["settle_cycles_far"] = run.settle_cycles(values)
        figures |= run.train(path.resolve(), folder / "train", values)
    except (run.BenchError, simulate.SimulationError, params.ParameterError, ValueError, OSError) as error:
        return run.report(figures, "wake", error)
    return run.report(figures, "wake")


if __name__ == "__main__":
    sys.exit(main())
