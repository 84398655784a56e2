#!/usr/bin/env python3
"""Plot the channel's loss and coupling to 5 GHz from the .ac run of benches/channel.sp."""
import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "channel")]

import ngrun  # noqa: E402
import response  # noqa: E402

CURVES = ["loss", "rx_gain", "fext_a1", "fext_a2", "next_a1", "next_a2", "clk_neighbour"]


def simulate(folder, corner):
    text = (ROOT / "benches/channel.sp").read_text()
    if text.count(".endc") != 1:
        raise SystemExit("plot_channel: the bench has no single .endc to write the curves before")
    dump = "set wr_singlescale\nset wr_vecnames\nwrdata channel_curves.txt " + " ".join(CURVES) + "\n.endc"
    deck = folder / "channel_plot.sp"
    deck.write_text(text.replace(".endc", dump))
    done = ngrun.run(deck, corner, folder / "run", timeout=600)
    if done.returncode != 0:
        raise SystemExit(f"plot_channel: ngspice failed, see {folder / 'run' / 'run.log'}")
    return response.read_table(folder / "run" / "channel_curves.txt", ["frequency"] + CURVES)


def plot(curves, output, corner):
    frequency = curves["frequency"].real / 1e9
    keep = frequency <= 5.0
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)

    top.plot(frequency[keep], curves["loss"].real[keep], label="insertion loss, 100 ohm at both ends")
    top.plot(frequency[keep], -curves["rx_gain"].real[keep], label="loss to the open far end")
    top.set_ylabel("loss (dB)")
    top.legend(fontsize=8)

    labels = {"fext_a1": "FEXT from A1", "fext_a2": "FEXT from A2", "next_a1": "NEXT from A1",
              "next_a2": "NEXT from A2", "clk_neighbour": "clock into A2 (far end)"}
    for name, label in labels.items():
        bottom.plot(frequency[keep], curves[name].real[keep], label=label)
    bottom.set_ylim(-80, -10)
    bottom.set_ylabel("coupling (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.legend(fontsize=8, ncol=2)

    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        axes.axvline(1.25, color="gray", linewidth=0.8, linestyle=":")
    figure.suptitle(f"Interposer channel model, benches/channel.sp at {corner}", fontsize=10)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--output", default=str(ROOT / "doc/plots/channel_loss.png"))
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        curves = simulate(Path(folder), args.corner)
    plot(curves, Path(args.output), args.corner)


if __name__ == "__main__":
    main()
