"""Worst-case eye budget of a lane from the model's parameter file: loss, crosstalk, offset, noise, jitter.

Every term is in mV at the RX pad, or in UI. The worst lane is taken: an inner lane has an aggressor
on each side, lanes 0 and 7 have the clock pair on their outer side.
"""
import argparse
import sys

import numpy as np

from model import params

# Q(7.034) = 1e-12
Q_1E12 = 7.034
PHASES = 401


def worst_crosstalk(values, suffix, t):
    """Peak crosstalk in V at phase t (UI) of the worse of an inner and an edge lane."""
    total = lambda key: np.abs(params.cursors(values, key, t)).sum()
    aggressor1, aggressor2 = total("pulse_agg1" + suffix), total("pulse_agg2" + suffix)
    clock = total("pulse_clock" + suffix)
    return max(aggressor1 + aggressor2, clock + max(aggressor1, aggressor2))


def opening(values, suffix, t):
    """Worst-case half opening at the pad in V at phase t: main cursor less ISI, crosstalk, offset and latch."""
    victim = params.cursors(values, "pulse_victim" + suffix, t)
    main, isi = victim[1], np.abs(victim).sum() - abs(victim[1])
    residual = np.diff(values["dac_mv" + suffix]).max() / 2 * 1e-3
    latch = values["latch_sens_mv"] / values["rx_gain"] * 1e-3
    return main - isi - worst_crosstalk(values, suffix, t) - residual - latch


def budget(values, half=False):
    suffix = "_half" if half else ""
    ui = values["ui_ps"] * (2 if half else 1)
    victim = params.cursors(values, "pulse_victim" + suffix)
    figures = {
        "main_mv": victim[1] * 1e3,
        "isi_mv": (np.abs(victim).sum() - abs(victim[1])) * 1e3,
        "crosstalk_mv": worst_crosstalk(values, suffix, 0.0) * 1e3,
        "offset_residual_mv": np.diff(values["dac_mv" + suffix]).max() / 2,
        "offset_3sigma_mv": 3 * values["offset_sigma_mv"],
        "trim_range_mv": values["dac_mv" + suffix][-1],
        "latch_input_mv": values["latch_sens_mv"] / values["rx_gain"],
        "noise_1e12_mv": Q_1E12 * values["noise_rms_mv"],
        "jitter_1e12_ui": Q_1E12 * values["jitter_rms_ps"] / ui,
    }
    figures["eye_height_mv"] = 2 * (opening(values, suffix, 0.0) * 1e3 - figures["noise_1e12_mv"])

    # width: phases whose worst-case opening survives the noise, less the random jitter on each side
    phases = np.linspace(-0.5, 0.5, PHASES)
    open_phases = np.array([opening(values, suffix, t) for t in phases]) > Q_1E12 * values["noise_rms_mv"] * 1e-3
    figures["eye_width_ui"] = max(0.0, np.count_nonzero(open_phases) / (PHASES - 1) - 2 * figures["jitter_1e12_ui"])
    figures["trim_covers"] = float(figures["trim_range_mv"] >= figures["offset_3sigma_mv"])
    return {name + suffix: value for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="the model's parameter file")
    args = parser.parse_args(argv)
    try:
        values = params.read(args.parameters)
    except params.ParameterError as error:
        sys.stderr.write(f"budget: {error}\n")
        return 1
    print(f"# budget at {values['corner']}, worst-case sums at 1e-12, from {args.parameters}")
    for half in (False, True):
        for name, value in budget(values, half).items():
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
