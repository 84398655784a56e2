#!/usr/bin/env python3
"""Run an ngspice deck at one corner of signoff/spalatch.limits.toml, outside signoff.

The deck's first line is its title. $ROOT in the deck is replaced by the project's root,
and the corner's models, temperature and parameters are put in front of its body, as
signoff's own header does.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"


def corners():
    table = tomllib.loads((ROOT / "signoff/spalatch.limits.toml").read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(name, seed=None):
    corner = corners()[name]
    process, res, cap, hbt = (corner.get(key, "typ") for key in ("process", "res", "cap", "hbt"))
    end = "_mismatch" if seed else ""
    dio = process if process in ("ss", "ff") else "tt"
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerRES.lib res_{res}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{end}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed or 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(deck, corner, folder, seed=None):
    """Write the deck with its corner header into folder; return the deck's path there."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    text = Path(deck).read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    out = folder / Path(deck).name
    out.write_text(f"{title}\n{header(corner, seed)}{body}")
    return out


def run(deck, corner, folder, seed=None, timeout=3600):
    path = prepare(deck, corner, folder, seed)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dir", help="run folder (default build/run/DECK-CORNER)")
    args = parser.parse_args()
    if args.corner not in corners():
        sys.exit(f"ngrun: no corner {args.corner}; corners are {', '.join(corners())}")
    folder = Path(args.dir or ROOT / "build/run" / f"{Path(args.deck).stem}-{args.corner}").resolve()
    done = run(args.deck, args.corner, folder, args.seed)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    failed = done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", done.stdout + done.stderr)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
