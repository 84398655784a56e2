"""The model's parameter file: one key a line, values separated by spaces, # starts a comment."""
from pathlib import Path

import numpy as np

PULSES = ["pulse_victim", "pulse_agg1", "pulse_agg2", "pulse_clock",
          "pulse_victim_half", "pulse_agg1_half", "pulse_agg2_half"]
COUNTS = {"dac_mv": 32, "dac_mv_half": 32, "deskew_ps": 16, "deskew_ps_half": 16, "front_delay_ps": 6, "front_delay_ps_half": 6,
          "centre_rise_ps": 16, "centre_fall_ps": 16, "centre_half_rise_ps": 16, "centre_half_fall_ps": 16}
SINGLE = ["ui_ps", "spu", "rx_gain", "offset_sigma_mv", "latch_sens_mv", "latch_hyst_mv",
          "far_clock_ps", "far_data_ps", "far_clock_ps_half", "far_data_ps_half", "latch_centre_ps",
          "latch_centre_ps_half", "tx_clock_offset_ps",
          "bias_settle_ns_near", "bias_settle_ns_far", "div_start_ns", "jitter_rms_ps", "noise_rms_mv"]
KEYS = ["corner", *PULSES, *COUNTS, *SINGLE]


class ParameterError(ValueError):
    pass


def read(path):
    """Every key of the file as a dict: corner a name, pulses and tables numpy arrays, the rest floats."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read the parameter file {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        where = f"{path}:{number}"
        if key not in KEYS:
            raise ParameterError(f"{where}: unknown parameter '{key}'")
        if key in values:
            raise ParameterError(f"{where}: {key} given twice")
        if key == "corner":
            if len(rest) != 1:
                raise ParameterError(f"{where}: corner takes one name")
            values[key] = rest[0]
            continue
        try:
            numbers = [float(word) for word in rest]
        except ValueError:
            raise ParameterError(f"{where}: {key} holds a value that is not a number") from None
        if not np.all(np.isfinite(numbers)):
            raise ParameterError(f"{where}: {key} holds a value that is not finite")
        if key in PULSES:
            if not numbers or numbers[0] != int(numbers[0]) or len(numbers) - 1 != int(numbers[0]):
                raise ParameterError(f"{where}: {key} must give its sample count and then that many samples")
            values[key] = np.array(numbers[1:])
        elif key in COUNTS:
            if len(numbers) != COUNTS[key]:
                raise ParameterError(f"{where}: {key} takes {COUNTS[key]} values, found {len(numbers)}")
            values[key] = np.array(numbers)
        else:
            if len(numbers) != 1:
                raise ParameterError(f"{where}: {key} takes one value, found {len(numbers)}")
            values[key] = numbers[0]

    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    if values["ui_ps"] != 400 or values["spu"] < 2 or values["spu"] != int(values["spu"]):
        raise ParameterError(f"{path}: ui_ps must be 400 and spu a whole number of at least 2")
    values["spu"] = int(values["spu"])
    for key in PULSES:
        if values[key].size < 2 * values["spu"]:
            raise ParameterError(f"{path}: {key} holds less than two UI")
    for key in ("dac_mv", "dac_mv_half", "deskew_ps", "deskew_ps_half"):
        if np.any(np.diff(values[key]) < 0):
            raise ParameterError(f"{path}: {key} is not monotonic")
    if values["rx_gain"] <= 0:
        raise ParameterError(f"{path}: rx_gain must be positive")
    return values


def pulse_at(values, key, t):
    """A pulse at t UI from its main cursor's centre, interpolated as the model does."""
    samples = values[key]
    place = (np.asarray(t, dtype=float) + 1.0) * values["spu"]
    return np.interp(place, np.arange(samples.size), samples, left=0.0, right=0.0)


def cursors(values, key, t=0.0):
    """Cursor k (from -1, the precursor) of a pulse at phase t UI.

    The half-rate clock pulse is not in the file. As in the model, the clock pair then sends 800 ps
    pulses at half the swing, each the sum of two full-rate pulses 400 ps apart.
    """
    if key == "pulse_clock_half":
        count = int(np.ceil(values["pulse_clock"].size / values["spu"] / 2)) + 1
        t = 2 * (t + np.arange(count) - 1)
        return 0.5 * (pulse_at(values, "pulse_clock", t - 0.5) + pulse_at(values, "pulse_clock", t + 0.5))
    count = int(np.ceil(values[key].size / values["spu"]))
    return pulse_at(values, key, t + np.arange(count) - 1)


def sampling_offset_ps(values, code, half=False):
    """The far sampling instant against the data eye centre at the pad, for a deskew code."""
    suffix = "_half" if half else ""
    ui = values["ui_ps"] * (2 if half else 1)
    table = values["deskew_ps" + suffix]
    offset = (values["far_clock_ps" + suffix] + table[code] - table[8] - values["far_data_ps" + suffix]
              + values["tx_clock_offset_ps"])
    return offset - ui * np.floor(offset / ui + 0.5)


def trim_mv(values, magnitude, negative, half=False):
    """The offset that the model adds to a lane's input for a trim code, as slice_analog.sv's trim_mv."""
    step = values["dac_mv_half" if half else "dac_mv"][magnitude]
    return -step if negative else step
