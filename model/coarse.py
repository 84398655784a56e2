"""rx_amp's input thresholds at codes +-31 with dac_coarse asserted, transistors against the model.

Runs benches/rxcoarse.sp and the model's amplifier block runs at one corner, in $SIGNOFF_DIR on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST under signoff, and prints both thresholds and the worse difference.
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import extract, params  # noqa: E402

DECK = ROOT / "benches/rxcoarse.sp"
NAMES = ("coarse_up_mv", "coarse_down_mv")


def deck_thresholds(log):
    """(raised, lowered) threshold in mV from the deck's log; both must be positive."""
    found = extract.figures(log, NAMES)
    for name in NAMES:
        if found[name] <= 0:
            raise extract.ExtractionError(f"{name} is {found[name]} mV, not a threshold moved the code's way")
    return found["coarse_up_mv"], found["coarse_down_mv"]


def model_thresholds(values):
    """(raised, lowered) threshold in mV at magnitude 31 with dac_coarse, as the model applies the trim."""
    return -params.trim_mv(values, 31, True, coarse=True), params.trim_mv(values, 31, False, coarse=True)


def difference_pct(transistors, model):
    """The larger of the two signs' differences, in percent of the model's threshold."""
    worst = 0.0
    for measured, modelled in zip(transistors, model, strict=True):
        if modelled <= 0:
            raise extract.ExtractionError(f"the model's threshold is {modelled} mV")
        worst = max(worst, 100 * abs(measured - modelled) / modelled)
    return worst


def bench_text():
    """benches/rxcoarse.sp on the run's header and netlist in place of its own cell includes."""
    title, _, body = DECK.read_text().partition("\n")
    body = re.sub(r"(?m)^\.include \$ROOT/cells/\S+\n", "", body)
    return f"{title}\n.include header.spice\n.include cells.spice\n{body}"


def run(corner, folder):
    """(transistor thresholds, model thresholds) at the corner, the runs in folder."""
    signoff = "SIGNOFF_DIR" in os.environ
    header = os.environ.get("SIGNOFF_HEADER") if signoff else None
    netlist = os.environ.get("SIGNOFF_NETLIST") if signoff else None
    if signoff and not (header and netlist):
        raise extract.ExtractionError("SIGNOFF_DIR is set but SIGNOFF_HEADER or SIGNOFF_NETLIST is not")
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd, environment = extract.corner_inputs(corner, folder, header, netlist)
    extract.link(folder, header, netlist)
    log = extract.simulate(folder, "rxcoarse.sp", environment, text=bench_text())
    return deck_thresholds(log), model_thresholds(extract.amplifier(folder, environment))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR/rxcoarse, or build/run/rxcoarse-CORNER)")
    args = parser.parse_args(argv)
    signoff = os.environ.get("SIGNOFF_DIR")
    folder = Path(args.dir or (Path(signoff) / "rxcoarse" if signoff else ROOT / "build/run" / f"rxcoarse-{args.corner}")).resolve()
    try:
        transistors, model = run(args.corner, folder)
        worst = difference_pct(transistors, model)
    except extract.ExtractionError as error:
        sys.stderr.write(f"coarse: {error}\n")
        return 1
    print(f"coarse_up_mv = {transistors[0]:.2f}")
    print(f"coarse_down_mv = {transistors[1]:.2f}")
    print(f"model_coarse_up_mv = {model[0]:.2f}")
    print(f"model_coarse_down_mv = {model[1]:.2f}")
    print(f"coarse_err_pct = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
