"""rx_amp's input thresholds at offset codes +-31, the deskew search's largest, transistors against the model.

Runs benches/rxthreshold.sp and the model's amplifier block runs at one corner, in $SIGNOFF_DIR on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST under signoff, and prints both sets of thresholds and the worst
difference.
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

DECK = ROOT / "benches/rxthreshold.sp"
NAMES = ("threshold_up_mv", "threshold_down_mv", "threshold_up_half_mv", "threshold_down_half_mv")


def deck_thresholds(log):
    """Raised and lowered threshold in mV at full speed, then in half-speed mode, from the deck's log;
    each must be positive."""
    found = extract.figures(log, NAMES)
    for name in NAMES:
        if found[name] <= 0:
            raise extract.ExtractionError(f"{name} is {found[name]} mV, not a threshold moved the code's way")
    return tuple(found[name] for name in NAMES)


def model_thresholds(values):
    """The same four thresholds at magnitude 31, as the model applies the trim."""
    return tuple(sign * params.trim_mv(values, 31, negative, half=half)
                 for half in (False, True) for negative, sign in ((True, -1), (False, 1)))


def difference_pct(transistors, model):
    """The largest difference of the thresholds, in percent of the model's."""
    worst = 0.0
    for measured, modelled in zip(transistors, model, strict=True):
        if modelled <= 0:
            raise extract.ExtractionError(f"the model's threshold is {modelled} mV")
        worst = max(worst, 100 * abs(measured - modelled) / modelled)
    return worst


def bench_text():
    """benches/rxthreshold.sp on the run's header and netlist in place of its own cell includes."""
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
    log = extract.simulate(folder, "rxthreshold.sp", environment, text=bench_text())
    return deck_thresholds(log), model_thresholds(extract.amplifier(folder, environment))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR/rxthreshold, or build/run/rxthreshold-CORNER)")
    args = parser.parse_args(argv)
    signoff = os.environ.get("SIGNOFF_DIR")
    folder = Path(args.dir or (Path(signoff) / "rxthreshold" if signoff else ROOT / "build/run" / f"rxthreshold-{args.corner}")).resolve()
    try:
        transistors, model = run(args.corner, folder)
        worst = difference_pct(transistors, model)
    except extract.ExtractionError as error:
        sys.stderr.write(f"threshold: {error}\n")
        return 1
    for name, measured, modelled in zip(NAMES, transistors, model, strict=True):
        print(f"{name} = {measured:.2f}")
        print(f"model_{name} = {modelled:.2f}")
    print(f"threshold_err_pct = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
