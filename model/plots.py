"""Plots of a model bench run: the bathtub at lane 3 and the codes during training."""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def bathtub(folder, output):
    phases, rates = np.loadtxt(folder / "eye/bathtub.txt", unpack=True)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogy(phases, np.clip(rates, 1e-30, 1), color="tab:blue")
    axes.axhline(1e-12, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("error rate")
    axes.set_ylim(1e-30, 1)
    axes.set_title(f"bathtub of lane 3 on the model, {folder.name.removeprefix('model-')}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def training(folder, output):
    trace = np.loadtxt(folder / "train/trace.txt", ndmin=2)
    time = trace[:, 0] * 1e-3
    figure, (offsets, deskew) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    for lane in range(8):
        offsets.step(time, trace[:, 4 + lane], where="post", linewidth=0.8, label=str(lane))
    offsets.set_ylabel("offset code")
    offsets.legend(ncol=8, fontsize=7, title="lane", title_fontsize=7, loc="upper right")
    deskew.step(time, trace[:, 3], where="post", color="tab:red", linewidth=0.8, label="deskew code")
    deskew.step(time, 15 * trace[:, 1], where="post", color="tab:green", linewidth=0.6, label="far HALF")
    deskew.set_ylabel("code")
    deskew.set_xlabel("time (us)")
    deskew.legend(fontsize=7, loc="upper right")
    offsets.set_title(f"codes during training on the model, {folder.name.removeprefix('model-')}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=ROOT / "build/run/model-typ", type=Path)
    args = parser.parse_args()
    bathtub(args.folder, ROOT / "doc/plots/model_bathtub.png")
    if (args.folder / "train/trace.txt").exists():
        training(args.folder, ROOT / "doc/plots/model_training.png")


if __name__ == "__main__":
    main()
