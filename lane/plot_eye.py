"""Eye plot of the RX pad from a lane run folder (lane_analog.txt), for the datasheet."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lane import eye, run, waves  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a lane run folder")
    parser.add_argument("--title", required=True, help="names the run: corner, code, schematic")
    parser.add_argument("--output", default="doc/plots/rx_eye.png")
    args = parser.parse_args()
    time, columns = waves.read(Path(args.folder) / "lane_analog.txt", ["rx"])
    volts = columns["rx"]
    stop = time[-1] - run.UI
    height, width = eye.measure(time, volts, run.PERIOD, run.UI, run.T_COMPARE, stop)
    centre = eye.align(time, volts, run.PERIOD, run.UI, run.T_COMPARE, stop)
    grid = np.arange(run.T_COMPARE, stop, 1e-12)
    trace = np.interp(grid, time, volts)
    phase = ((grid - centre + run.UI) % (2 * run.UI)) - run.UI
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    order = np.argsort(grid)
    breaks = np.flatnonzero(np.diff(phase[order]) < 0) + 1
    for piece in np.split(np.arange(grid.size), breaks):
        axes.plot(phase[piece] * 1e12, trace[piece] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time from bit centre (ps)")
    axes.set_ylabel("RX pad, differential (mV)")
    axes.set_title(f"{args.title}\nheight {height * 1e3:.0f} mV, width {width:.2f} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
