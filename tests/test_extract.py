import numpy as np
import pytest

from model import extract
from model.extract import ExtractionError

UI = extract.UI


def square(time, period, delay, level=0.3, edge=40e-12):
    """Square wave starting low, first rising edge at delay, linear edges."""
    phase = np.mod(time - delay + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    wave = level * (2 * (rising - falling) - 1)
    return np.where(time < delay - edge / 2, -level, wave)


# crossings and pulses

def test_crossings_of_a_sine():
    time = np.linspace(0, 2e-9, 4001)
    found = extract.crossings(time, np.sin(2 * np.pi * time / 1e-9), 0.0, +1)
    assert found == pytest.approx([1e-9], abs=1e-13)
    assert extract.crossings(time, np.sin(2 * np.pi * time / 1e-9), 0.0, -1) == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)


def test_pulse_is_half_the_change_from_the_low_level():
    time = np.arange(0, 6e-9, 5e-12)
    launch, height = 2e-9, 0.3
    rx = square(time, 2 * UI, launch + 50e-12, height) * (time < launch + 50e-12 + UI + 20e-12) - height * (time >= launch + 50e-12 + UI + 20e-12)
    tx = square(time, 2 * UI, launch, height) * (time < launch + UI + 20e-12) - height * (time >= launch + UI + 20e-12)
    centre, delay = extract.pulse_window(time, tx, rx, launch, UI)
    assert delay == pytest.approx(50e-12, abs=1e-13)
    assert centre == pytest.approx(launch + 50e-12 + UI / 2, abs=1e-13)
    samples = extract.sample_pulse(time, rx, launch, centre - launch, UI)
    assert samples[extract.SPU] == pytest.approx(height, rel=1e-3)
    assert samples[0] == pytest.approx(0, abs=1e-6)
    assert samples.size == extract.SPU * extract.PULSE_UIS


def test_pulse_window_rejects_a_line_that_never_crosses():
    time = np.arange(0, 6e-9, 5e-12)
    flat = -0.3 * np.ones_like(time)
    with pytest.raises(ExtractionError, match="does not cross zero"):
        extract.pulse_window(time, flat, flat, 2e-9, UI)


# amplifier tables

def dac_file(path, offsets, gain=2.3, rows=None):
    vid = np.arange(-0.16, 0.1601, 0.01)
    lines = ["v-sweep out v(code)"]
    for code, offset in enumerate(offsets):
        out = 0.3 * np.tanh(gain * (vid + offset) / 0.3)
        lines += [f"{v:.6e} {o:.6e} {code:.1f}" for v, o in zip(vid, out)]
    path.write_text("\n".join(lines[: rows] if rows else lines) + "\n")


def test_dac_table_known_steps(tmp_path):
    offsets = 0.0025 * np.arange(32) + 0.004
    dac_file(tmp_path / "dc.txt", offsets)
    table = extract.dac_table(tmp_path / "dc.txt")
    assert table[0] == 0
    assert table[1] == pytest.approx(2.5, abs=0.05)
    assert table[31] == pytest.approx(77.5, abs=0.5)


def test_dac_table_keeps_the_sign_of_a_reversed_trim(tmp_path):
    dac_file(tmp_path / "dc.txt", -0.0025 * np.arange(32))
    assert extract.dac_table(tmp_path / "dc.txt")[31] == pytest.approx(-77.5, abs=0.5)


def test_dac_table_rejects_a_short_file(tmp_path):
    dac_file(tmp_path / "dc.txt", 0.0025 * np.arange(32), rows=500)
    with pytest.raises(ExtractionError, match="do not split"):
        extract.dac_table(tmp_path / "dc.txt")


def test_null_must_be_crossed_once():
    vid = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(ExtractionError, match="crosses zero 0 times"):
        extract.sweep_nulls(vid, [vid + 0.5])


def test_table_rejects_garbled_values(tmp_path):
    (tmp_path / "bad.txt").write_text("time a\n0 1\n1 x\n2 3\n")
    with pytest.raises(ExtractionError, match="could not convert"):
        extract.table(tmp_path / "bad.txt", ["a"])
    with pytest.raises(ExtractionError, match="no column b"):
        extract.table(tmp_path / "bad.txt", ["b"])
    with pytest.raises(ExtractionError, match="no table"):
        extract.table(tmp_path / "missing.txt", ["a"])


def test_figures_must_all_be_numbers():
    assert extract.figures("rx_gain = 2.5\nnoise = 1e-4\n", ["rx_gain", "noise"]) == {"rx_gain": 2.5, "noise": 1e-4}
    with pytest.raises(ExtractionError, match="missing"):
        extract.figures("rx_gain = 2.5\n", ["rx_gain", "noise"])
    with pytest.raises(ExtractionError, match="not a number"):
        extract.figures("rx_gain = 2.5.1\n", ["rx_gain"])


def test_mismatch_header():
    header = ".lib /m/cornerMOSlv.lib mos_tt\n.lib /m/cornerRES.lib res_typ\n.lib /m/cornerDIO.lib dio_tt\n.temp 27\n"
    changed = extract.mismatch_header(header)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in changed
    assert "cornerRES.lib res_typ_mismatch\n" in changed
    assert "cornerDIO.lib dio_tt\n" in changed
    with pytest.raises(ExtractionError, match="cornerMOSlv"):
        extract.mismatch_header(".temp 27\n")


# sampler

def latch_waves(threshold_mv, full=0.55, weak=-1):
    """Clock and latch output of the latch run; decisions of sign weak are right only beyond threshold."""
    time = np.arange(0, extract.LATCH_START + (4 * len(extract.LATCH_MV) + 2) * UI, 5e-12)
    clock = square(time, 2 * UI, extract.LATCH_START, 0.3)
    output = np.zeros_like(time)
    rises = extract.LATCH_START + 2 * UI * np.arange(2 * len(extract.LATCH_MV) + 2)
    for m, amplitude in enumerate(extract.LATCH_MV):
        for k, sign in enumerate((1, -1)):
            at = rises[2 * m + k]
            value = sign * full if sign != weak or amplitude >= threshold_mv else -sign * full
            output[(time > at + 60e-12) & (time <= at + 2 * UI + 60e-12)] = value
    return time, clock, output


@pytest.mark.parametrize("weak", [1, -1])
def test_latch_sensitivity_known_threshold(weak):
    time, clock, output = latch_waves(10.0, weak=weak)
    found = extract.latch_sensitivity(time, clock, output)
    assert 8.0 <= found <= 12.0


def test_latch_sensitivity_a_worse_latch_reads_higher():
    lower = extract.latch_sensitivity(*latch_waves(5.0))
    higher = extract.latch_sensitivity(*latch_waves(20.0))
    assert higher > 2 * lower


def test_latch_band_ends_at_its_last_wrong_decision():
    time, clock, output = latch_waves(10.0)
    rises = extract.LATCH_START + 2 * UI * np.arange(2 * len(extract.LATCH_MV) + 2)
    index = extract.LATCH_MV.index(19)
    at = rises[2 * index + 1]
    output[(time > at + 60e-12) & (time <= at + 2 * UI + 60e-12)] = 0.55
    assert 19 < extract.latch_sensitivity(time, clock, output) < 22


def test_latch_that_never_decides_fails():
    time, clock, output = latch_waves(10.0)
    with pytest.raises(ExtractionError):
        extract.latch_sensitivity(time, clock, np.abs(output))


def ramp_waves(hysteresis_mv, offset_mv=0.0, full=0.55, delay=0.0):
    """Clock and output of the ramp after the amplitude steps, from a comparator that holds its last
    decision until its input passes offset_mv by hysteresis_mv either way."""
    ramp = extract.latch_ramp(delay)
    time = np.arange(ramp[0][0] - 4 * UI, ramp[-1][0] + 4 * UI, 5e-12)
    clock = square(time, 2 * UI, ramp[0][0] - 2 * UI, 0.3)
    rises = ramp[0][0] - 2 * UI + 2 * UI * np.arange(int((ramp[-1][0] - ramp[0][0]) / (2 * UI)) + 4)
    inputs = np.interp(rises, [at for at, _ in ramp], [mv for _, mv in ramp])
    output = np.full_like(time, -full)
    state = -full
    for at, level in zip(rises, inputs):
        if level - offset_mv >= hysteresis_mv:
            state = full
        elif level - offset_mv <= -hysteresis_mv:
            state = -full
        output[time > at + 60e-12] = state
    return time, clock, output, ramp


@pytest.mark.parametrize("hysteresis", [4.0, 12.0, 25.0])
def test_latch_hysteresis_known_band(hysteresis):
    time, clock, output, ramp = ramp_waves(hysteresis)
    assert extract.latch_hysteresis(time, clock, output, ramp) == pytest.approx(hysteresis, abs=1.2)


def test_latch_hysteresis_is_apart_from_the_offset():
    time, clock, output, ramp = ramp_waves(10.0, offset_mv=7.0)
    assert extract.latch_hysteresis(time, clock, output, ramp) == pytest.approx(10.0, abs=1.2)


def test_latch_hysteresis_of_an_inverted_output_fails():
    time, clock, output, ramp = ramp_waves(10.0)
    with pytest.raises(ExtractionError, match="rising ramp"):
        extract.latch_hysteresis(time, clock, -output, ramp)


def test_latch_hysteresis_beyond_the_ramp_fails():
    time, clock, output, ramp = ramp_waves(1.5 * extract.RAMP_MV)
    with pytest.raises(ExtractionError, match="changes 0 times"):
        extract.latch_hysteresis(time, clock, output, ramp)


def test_latch_hysteresis_rejects_a_chattering_or_broken_output():
    time, clock, output, ramp = ramp_waves(10.0)
    middle = 0.5 * (ramp[0][0] + ramp[1][0])
    chatter = output.copy()
    chatter[(time > middle - 4 * UI) & (time < middle - 2 * UI)] = 0.55
    with pytest.raises(ExtractionError, match="changes 3 times"):
        extract.latch_hysteresis(time, clock, chatter, ramp)
    broken = output.copy()
    broken[(time > middle) & (time < middle + 4 * UI)] = np.nan
    with pytest.raises(ExtractionError, match="not a number"):
        extract.latch_hysteresis(time, clock, broken, ramp)


def test_latch_stimulus_ramp_is_differential_and_early_by_the_path(tmp_path):
    delay = 150e-12
    extract.latch_stimulus(tmp_path, 1.2, delay)
    sources = {}
    for line in (tmp_path / "latch_stimulus.spice").read_text().splitlines():
        if line.startswith(("bs_d_p", "bs_d_n")):
            values = np.array(line.split("pwl(time,")[1].rstrip(")").split(","), float)
            sources[line.split()[0]] = values[0::2], values[1::2]
    ramp = extract.latch_ramp(delay)
    for (at, mv), source_at in zip(ramp, (ramp[0][0] - delay, ramp[1][0] - delay, ramp[2][0] - delay)):
        plus = np.interp(source_at, *sources["bs_d_p"])
        minus = np.interp(source_at, *sources["bs_d_n"])
        assert (plus - minus) * 1e3 == pytest.approx(mv, abs=1e-3)


def test_ramp_stimulus_starts_low_and_is_early_by_the_path(tmp_path):
    delay = 150e-12
    ramp = extract.ramp_stimulus(tmp_path, 1.2, delay)
    assert ramp[0][0] == pytest.approx(extract.LATCH_START + delay + extract.RAMP_LEAD)
    sources = {}
    for line in (tmp_path / "ramp_stimulus.spice").read_text().splitlines():
        if line.startswith(("vs_d_p", "vs_d_n")):
            values = np.array(line.split("pwl(")[1].rstrip(")").split(), float)
            sources[line.split()[0]] = values[0::2], values[1::2]
    for at, mv in [(0.0, ramp[0][1])] + [(at - delay, mv) for at, mv in ramp]:
        plus = np.interp(at, *sources["vs_d_p"])
        minus = np.interp(at, *sources["vs_d_n"])
        assert (plus - minus) * 1e3 == pytest.approx(mv, abs=1e-3)


def test_divider_start():
    time = np.arange(0, 10e-9, 5e-12)
    output = np.where(time < 4e-9 + 120e-12, -0.3, 0.3)
    assert extract.divider_start(time, output, 4e-9) == pytest.approx(120e-12, abs=6e-12)
    with pytest.raises(ExtractionError, match="does not start"):
        extract.divider_start(time, -0.3 * np.ones_like(time), 4e-9)


# far die timing

def test_edge_delays_known_delay():
    time = np.arange(0, 12e-9, 2e-12)
    source = square(time, 2 * UI, 1e-9)
    sink = square(time, 2 * UI, 1e-9 + 650e-12)
    at, delay = extract.edge_delays(time, source, sink, 0.5e-9)
    assert delay == pytest.approx(650e-12, abs=1e-13)


def test_edge_delays_rejects_a_dropped_edge():
    time = np.arange(0, 12e-9, 2e-12)
    source = square(time, 2 * UI, 1e-9)
    sink = square(time, 2 * UI, 1e-9 + 100e-12)
    sink[(time > 5.05e-9) & (time < 5.5e-9)] = sink[np.searchsorted(time, 5.0e-9)]
    with pytest.raises(ExtractionError):
        extract.edge_delays(time, source, sink, 0.5e-9)


def test_far_delays_table():
    half = False
    period, codes, segment, stop = extract.far_timing(half)
    time = np.arange(0, stop, 2e-12)
    source = square(time, period, extract.FAR_START)
    step = 11e-12
    delay = 600e-12 + step * np.clip(np.floor((time - codes) / segment), 0, 15)
    # the sink follows the source delayed by the code held when the edge left the pad
    edges = extract.crossings(time, source)
    sink_times = edges + np.interp(edges, time, delay)
    sink = -0.3 * np.ones_like(time)
    for k, at in enumerate(sink_times):
        sink[time >= at] = 0.3 if k % 2 == 0 else -0.3
    columns = {"pad_ck": source, "pin_ck": sink}
    found = extract.far_delays(time, columns, half)
    assert found["deskew"][15] == pytest.approx(15 * step, abs=1e-12)
    assert found["clock"] == pytest.approx(600e-12 + 8 * step, abs=1e-12)
    assert found["rise"][3] == pytest.approx(600e-12 + 3 * step, abs=1e-12)
    assert found["fall"][3] == pytest.approx(600e-12 + 3 * step, abs=1e-12)


def test_far_delays_keep_each_edge():
    half = True
    period, codes, segment, stop = extract.far_timing(half)
    time = np.arange(0, stop, 2e-12)
    source = square(time, period, extract.FAR_START)
    edges = extract.crossings(time, source)
    sink = -0.3 * np.ones_like(time)
    # rising edges at the sink take 20 ps longer than falling ones
    for k, at in enumerate(edges):
        sink[time >= at + 900e-12 + (20e-12 if k % 2 == 0 else 0)] = 0.3 if k % 2 == 0 else -0.3
    found = extract.far_delays(time, {"pad_ck": source, "pin_ck": sink}, half)
    assert found["rise"] == pytest.approx(np.full(16, 920e-12), abs=1.5e-12)
    assert found["fall"] == pytest.approx(np.full(16, 900e-12), abs=1.5e-12)
    assert found["clock"] == pytest.approx(910e-12, abs=1.5e-12)


def bit_wave(time, bits, first_centre, ui, delays=None, level=0.3, edge=40e-12):
    """Bits of +-level centred at first_centre + n ui with linear edges; edge m (between bits m - 1 and m)
    moved by delays(m)."""
    volts = np.full(time.size, level if bits[0] else -level)
    for m in range(1, len(bits)):
        if bits[m] != bits[m - 1]:
            at = first_centre + (m - 0.5) * ui + (delays(m) if delays else 0.0)
            sense = 1 if bits[m] else -1
            ramp = np.clip((time - at + edge / 2) / edge, 0, 1)
            volts = np.where(time >= at - edge / 2, sense * level * (2 * ramp - 1), volts)
    return volts


def test_comparator_needs_the_hysteresis_passed():
    time = np.linspace(0, 2e-9, 20001)
    sine = np.sin(2 * np.pi * time / 1e-9)
    at, to = extract.comparator(time, sine, 0.5, 0)
    # high past +0.5 at 1/12 of the period, low past -0.5 at 7/12
    assert at[:2] == pytest.approx([1e-9 / 12, 7e-9 / 12], abs=1e-13)
    assert list(to[:3]) == [1, 0, 1]
    at, to = extract.comparator(time, 0.4 * sine, 0.5, 1)
    assert at.size == 0


def run_lengths(bits, m, most=3):
    run = 1
    while run < most and bits[m - 1 - run] == bits[m - 1]:
        run += 1
    return run


def test_front_delays_known_table():
    ui, data = UI, 650e-12
    bits = extract.front_bits(False)
    # rising edges 600, 610, 620 ps after one, two, three or more zeros, falling ones 30 ps later
    delay = {(rising, run): 600e-12 + 10e-12 * (run - 1) + (0 if rising else 30e-12) for rising in (True, False) for run in (1, 2, 3)}
    first = 1e-9
    time = np.arange(0, first + (len(bits) + 3) * ui, 1e-12)
    pad = bit_wave(time, bits, first, ui)
    latch = bit_wave(time, bits, first, ui, lambda m: delay[(bits[m] == 1, run_lengths(bits, m))] if m >= 3 else data)
    # the comparator trips 1 ps after the zero crossing on the 15 mV/ps edges
    delays, phase, spread = extract.front_delays(time, pad, latch, bits, first, ui, 0.015, data, 3)
    expected = [delay[(rising, run)] - 1e-12 for rising in (True, False) for run in (1, 2, 3)]
    assert delays == pytest.approx(expected, abs=0.05e-12)
    assert spread < 0.1e-12
    # the latch input's edges lie 600 to 650 ps behind the pad's, against 650 for the isolated bit
    assert -50e-12 < phase < 0


def test_front_delays_need_every_edge():
    ui, data = UI, 650e-12
    bits = extract.front_bits(False)
    first = 1e-9
    time = np.arange(0, first + (len(bits) + 3) * ui, 1e-12)
    pad = bit_wave(time, bits, first, ui)
    latch = bit_wave(time, bits, first, ui, lambda m: data)
    # the latch input holds one bit across two edges (bits 10 to 12 are 0, 0, 1, 0 ... at the pattern's start)
    edges = [m for m in range(20, len(bits)) if bits[m] != bits[m - 1]]
    stuck = latch.copy()
    window = (time > first + (edges[0] - 0.6) * ui + data) & (time < first + (edges[1] + 0.4) * ui + data)
    stuck[window] = stuck[np.flatnonzero(window)[0]]
    with pytest.raises(ExtractionError, match="latch-input crossings match"):
        extract.front_delays(time, pad, stuck, bits, first, ui, 0.015, data, 3)
    # a pad that misses an edge
    with pytest.raises(ExtractionError, match="comparator at the pad"):
        extract.front_delays(time, pad, latch, bits, first, ui, 0.35, data, 3)
    # a pattern too short for every run length
    short = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
    time = np.arange(0, first + 18 * ui, 1e-12)
    with pytest.raises(ExtractionError, match="without an edge"):
        extract.front_delays(time, bit_wave(time, short, first, ui), bit_wave(time, short, first, ui, lambda m: data),
                             short, first, ui, 0.015, data, 3)


def test_pattern_holds_every_run_length():
    for half in (False, True):
        bits = extract.front_bits(half)
        found = {(bits[m], run_lengths(bits, m)) for m in range(3, len(bits)) if bits[m] != bits[m - 1]}
        assert len(found) == 6


def test_edge_centres_signs_and_wrap():
    ui = UI
    # the clock leaves 10 ps late, the rising edge takes 710 ps and the falling 690 to the latch;
    # the data takes 675 ps and its latch-input eye sits 5 ps early of the pad's
    rise, fall = extract.edge_centres(np.array([710e-12]), np.array([690e-12]), 675e-12, -5e-12, 10e-12, ui)
    assert rise[0] == pytest.approx(50e-12) and fall[0] == pytest.approx(30e-12)
    # 300 ps late is 100 ps early against the next bit
    rise, _ = extract.edge_centres(np.array([975e-12]), np.array([675e-12]), 675e-12, 0.0, 0.0, ui)
    assert rise[0] == pytest.approx(-100e-12)
    rise, _ = extract.edge_centres(np.array([975e-12]), np.array([675e-12]), 675e-12, 0.0, 0.0, 2 * ui)
    assert rise[0] == pytest.approx(300e-12)


def test_path_delay_of_a_pulse():
    time = np.arange(0, 8e-9, 2e-12)
    launch = 2e-9
    def pulse(delay):
        wave = square(time, 2 * UI, launch + delay)
        return np.where(time < launch + delay + UI + 20e-12, wave, -0.3)
    assert extract.path_delay(time, pulse(40e-12), pulse(700e-12), launch, UI, "x") == pytest.approx(660e-12, abs=1e-12)
    with pytest.raises(ExtractionError, match="before the pad"):
        extract.path_delay(time, pulse(100e-12), pulse(50e-12), launch, UI, "x")


@pytest.mark.parametrize("shift", [30e-12, -30e-12])
def test_clock_offset_sign(shift):
    time = np.arange(0, 8e-9, 2e-12)
    data = square(time, 2 * UI, 0.2e-9)
    clock = square(time, 2 * UI, 0.2e-9 + UI / 2 + shift)
    assert extract.clock_offset(time, data, clock, start=1e-9) == pytest.approx(shift, abs=1e-12)


def test_circular_phase_across_the_wrap():
    assert extract.circular_phase([1e-9 - 5e-12, 2e-9 + 5e-12, 3e-9 - 5e-12, 4e-9 + 5e-12], 1e-9) == pytest.approx(0, abs=1e-13)
    with pytest.raises(ExtractionError):
        extract.circular_phase([0, 0.25e-9, 0.5e-9, 0.75e-9], 1e-9)


# bias

def test_bias_settling_takes_the_later_line(tmp_path, monkeypatch):
    time = np.arange(0, extract.BIAS_STOP, 0.1e-9)
    fast = np.where(time < extract.EN_AT, 0.0, 0.5 * (1 - np.exp(-(time - extract.EN_AT) / 5e-9)))
    slow = np.where(time < extract.EN_AT, 0.0, 0.5 * (1 - np.exp(-(time - extract.EN_AT) / 20e-9)))
    for near, lane in ((fast, slow), (slow, fast)):
        rows = ["time v(vbn_n) v(vbn_f) v(lane_n) v(lane_f)"]
        rows += [f"{t:.6e} {a:.6e} {a:.6e} {b:.6e} {b:.6e}" for t, a, b in zip(time, near, lane)]
        (tmp_path / "bias.txt").write_text("\n".join(rows) + "\n")
        monkeypatch.setattr(extract, "simulate", lambda *args, **kwargs: "")
        monkeypatch.setattr(extract, "bias_loads", lambda text: "")
        (tmp_path / "cells.spice").write_text("")
        settled = extract.bias_settling(tmp_path, {}, tmp_path / "cells.spice")
        assert settled[0] == pytest.approx(20e-9 * np.log(100), rel=0.02)
        assert settled[1] == settled[0]


def test_settle_time_of_an_exponential():
    time = np.arange(0, 200e-9, 0.1e-9)
    tau = 10e-9
    volts = np.where(time < 5e-9, 0.0, 0.6 * (1 - np.exp(-(time - 5e-9) / tau)))
    assert extract.settle_time(time, volts, 5e-9) == pytest.approx(tau * np.log(100), rel=0.01)
    with pytest.raises(ExtractionError, match="still moving"):
        extract.settle_time(time, np.where(time < 5e-9, 0.0, 0.6 * (1 - np.exp(-(time - 5e-9) / 100e-9))), 5e-9)


NETLIST = """
.subckt leaf A VBN VSS params: units=8
xt A g VSS VSS sg13_lv_nmos w=4u l=0.5u m={units/2}
xr VBN g VSS rsil w=1u l=10u
xc g VSS cap_cmim w=10u l=10u
xo A A VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends leaf
.subckt top A VBN VSS
.subckt stage A VBN VSS
xs A VBN VSS VSS sg13_lv_nmos w=4u
+ l=0.5u m=3
.ends stage
x1 A VBN VSS leaf units=24
x2 A VBN VSS stage
xcap A VSS cap_cmim w=10u l=10u
.ends top
"""


def test_tail_load_counts_units_and_gate_caps():
    library = extract.subcircuits(NETLIST)
    assert extract.tail_load(library, "leaf") == (4, pytest.approx(150e-15))
    units, caps = extract.tail_load(library, "top")
    assert units == 15
    assert caps == pytest.approx(150e-15)
    with pytest.raises(ExtractionError, match="not in the netlist"):
        extract.tail_load(library, "stage")


def test_die_load_takes_instance_parameters():
    library = extract.subcircuits(NETLIST)
    assert extract.die_load(library, {"leaf": 2}) == (8, pytest.approx(300e-15))
    assert extract.die_load(library, {"leaf units=24": 1, "leaf": 1}) == (16, pytest.approx(300e-15))
    with pytest.raises(ExtractionError, match="parameters"):
        extract.die_load(library, {"leaf units": 1})


def test_tail_load_follows_the_bias_line_into_children():
    netlist = """
.subckt dac I VB VSS
xs I VB VSS VSS sg13_lv_nmos w=2u l=0.5u m=4
.ends dac
.subckt amp A VBN VSS
xr VBN vb VSS rsil w=0.5u l=71u
xt A vb VSS VSS sg13_lv_nmos w=4u l=0.5u m=14
xd A vb VSS dac
xq A A VSS dac
xc vb VSS cap_cmim w=10u l=10u
.ends amp
"""
    units, caps = extract.tail_load(extract.subcircuits(netlist), "amp")
    assert units == pytest.approx(14 + 2)
    assert caps == pytest.approx(150e-15)


def test_tail_load_through_a_gate_switch_but_not_through_a_pull_down():
    netlist = """
.subckt stage A G VSS
xt A G VSS VSS sg13_lv_nmos w=4u l=0.5u m=6
.ends stage
.subckt tree A EN ENB VBN VDD VSS
xg VBN EN g VSS sg13_lv_nmos w=1u l=0.13u
xoff g ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xs A g VSS stage
xother A VDD VSS stage
xc A VSS cap_cmim w=10u l=10u
.ends tree
"""
    assert extract.tail_load(extract.subcircuits(netlist), "tree") == (6, 0.0)


def test_subcircuit_without_end_fails():
    with pytest.raises(ExtractionError, match="no .ends"):
        extract.subcircuits(".subckt a X\nr1 X 0 1\n")


# the file

def test_parameter_file_round_trip(parameter_values):
    values = parameter_values
    extract.check(values)
    text = extract.parameter_text("typ", values, 100)
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and not line.startswith("#")}
    assert rows["corner"] == ["typ"]
    assert rows["pulse_victim"][0] == "128" and len(rows["pulse_victim"]) == 129
    assert float(rows["dac_mv"][31]) == 77.5
    assert rows["front_delay_ps"] == ["600.00", "601.00", "602.00", "603.00", "604.00", "605.00"]
    # the table's spread is a comment
    assert set(rows) == set(extract.KEYS) - {"front_spread_ps", "front_spread_ps_half"} | {"corner", "ui_ps", "spu"}


def test_check_rejects_missing_and_short_values():
    values = {key: 1.0 for key in extract.KEYS}
    values["dac_mv"] = values["dac_mv_half"] = np.zeros(32)
    values["deskew_ps"] = values["deskew_ps_half"] = np.zeros(16)
    for key in ("centre_rise_ps", "centre_fall_ps", "centre_half_rise_ps", "centre_half_fall_ps"):
        values[key] = np.zeros(16)
    values["front_delay_ps"] = values["front_delay_ps_half"] = np.zeros(6)
    del values["noise_rms_mv"]
    with pytest.raises(ExtractionError, match="noise_rms_mv"):
        extract.check(values)
    values["noise_rms_mv"] = 1.0
    values["deskew_ps"] = np.zeros(15)
    with pytest.raises(ExtractionError, match="16 needed"):
        extract.check(values)
    values["deskew_ps"] = np.zeros(16)
    values["rx_gain"] = float("nan")
    with pytest.raises(ExtractionError, match="not finite"):
        extract.check(values)


# deck lines

LIBRARY = extract.subcircuits(""".subckt amp IN OUT EN VDD VSS
r1 IN OUT 1k
.ends amp
.subckt amp2 IN OUT VDD VSS
r1 IN OUT 1k
.ends amp2
""")


def test_instance_in_port_order_and_optional_port():
    assert extract.instance(LIBRARY, "x1", "amp", ["VSS=0", "OUT=b", "IN=a", "EN?=en", "VDD=vdd"]) == "x1 a b en vdd 0 amp"
    assert extract.instance(LIBRARY, "x1", "amp2", ["VSS=0", "OUT=b", "IN=a", "EN?=en", "VDD=vdd"]) == "x1 a b vdd 0 amp2"
    with pytest.raises(ExtractionError, match="missing EN"):
        extract.instance(LIBRARY, "x1", "amp", ["VSS=0", "OUT=b", "IN=a", "VDD=vdd"])
    with pytest.raises(ExtractionError, match="no port EN"):
        extract.instance(LIBRARY, "x1", "amp2", ["VSS=0", "OUT=b", "IN=a", "EN=en", "VDD=vdd"])


def test_expand_keeps_lines_by_block():
    text = "$WITH amp r1 a 0 1\n$WITHOUT amp r2 a 0 1\n$WITH other $INSTANCE x9 other A=a\nr3 a 0 1\n"
    assert extract.expand(text, LIBRARY).split("\n")[:2] == ["r1 a 0 1", "r3 a 0 1"]
    with pytest.raises(ExtractionError, match="not in the netlist"):
        extract.expand("$INSTANCE x1 nothing A=a\n", LIBRARY)


# the committed parameter file

def test_committed_typical_parameters_come_from_the_present_inputs():
    text = (extract.ROOT / "model/params/typ.txt").read_text()
    stated = [line.split()[2] for line in text.splitlines() if line.startswith("# inputs ")]
    assert stated, "model/params/typ.txt states no inputs digest: run python -m model.extract --corner typ --out model/params/typ.txt"
    assert stated[0] == extract.inputs_digest(), (
        "cells, model decks or extract.py changed since model/params/typ.txt was made: "
        "run python -m model.extract --corner typ --out model/params/typ.txt")


def test_inputs_digest_follows_a_changed_file(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    for pattern in extract.INPUTS:
        if "*" not in pattern:
            (tmp_path / pattern).parent.mkdir(parents=True, exist_ok=True)
            (tmp_path / pattern).write_text("x\n")
    (tmp_path / "model/decks").mkdir(parents=True, exist_ok=True)
    (tmp_path / "model/decks/a.sp").write_text("deck\n")
    (tmp_path / "cells/a.spice").write_text(".subckt a\n.ends\n")
    monkeypatch.setattr(extract, "ROOT", tmp_path)
    before = extract.inputs_digest()
    (tmp_path / "cells/a.spice").write_text(".subckt a\nr1 1 0 1\n.ends\n")
    assert extract.inputs_digest() != before
    (tmp_path / "cells/a.spice").unlink()
    with pytest.raises(extract.ExtractionError):
        extract.inputs_digest()
