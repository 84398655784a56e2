import pytest

from tb import run

PARAMS = """# typical
ui_ps 400
deskew_ps 0 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240
far_clock_ps 310
far_data_ps 310
tx_clock_offset_ps 0
latch_centre_ps 0
"""


def centre(text):
    return run.eye_centre_code(run.read_params(text))


@pytest.mark.parametrize("shift, expected", [(0, 8), (60, 4), (-60, 12), (400, 8), (-64, 12)])
def test_centre_moves_against_the_clock(shift, expected):
    assert centre(run.shifted_params(PARAMS, {"tx_clock_offset_ps": shift})) == expected


def test_centre_wraps_at_half_a_ui():
    # a clock 250 ps late is 150 ps early against the next edge, so more delay is the short way
    assert centre(run.shifted_params(PARAMS, {"far_clock_ps": 250})) == 15
    assert centre(run.shifted_params(PARAMS, {"far_clock_ps": 190})) == 0


def test_uneven_table():
    uneven = PARAMS.replace(" 144 ", " 130 ")
    assert centre(run.shifted_params(uneven, {"tx_clock_offset_ps": -10})) == 9
    assert centre(run.shifted_params(uneven, {"tx_clock_offset_ps": 10})) == 7


@pytest.mark.parametrize("broken", [
    PARAMS.replace("far_data_ps 310\n", ""),
    PARAMS.replace(" 240", ""),
    PARAMS.replace("ui_ps 400", "ui_ps"),
    PARAMS.replace("latch_centre_ps 0\n", ""),
])
def test_centre_needs_every_figure(broken):
    with pytest.raises(run.BenchError):
        centre(broken)


def test_shift_keeps_the_rest():
    text = run.shifted_params(PARAMS, {"tx_clock_offset_ps": -60})
    params = run.read_params(text)
    assert params["tx_clock_offset_ps"] == [-60.0] and params["far_clock_ps"] == [310.0]
    assert len(params["deskew_ps"]) == 16


@pytest.mark.parametrize("changes", [{"no_such_key": 1}, {"deskew_ps": 1}])
def test_shift_of_a_missing_or_listed_key_fails(changes):
    with pytest.raises(run.BenchError):
        run.shifted_params(PARAMS, changes)


OUTPUT = """wake 0: 27 word clocks
CASE idle_wake MISS wake took 40 word clocks;
CASE cold_training PASS
misses = 1
"""


def test_cases_in_expected_order():
    assert run.parse_cases(OUTPUT, ["cold_training", "idle_wake"]) == [
        ("cold_training", True, ""), ("idle_wake", False, "wake took 40 word clocks;")]


@pytest.mark.parametrize("output", [OUTPUT.replace("CASE cold_training PASS", "CASE cold_training MAYBE"),
                                    OUTPUT.replace("CASE cold_training PASS\n", ""), ""])
def test_missing_or_garbled_case_fails(output):
    with pytest.raises(run.BenchError):
        run.parse_cases(output, ["cold_training", "idle_wake"])


def test_reset_count():
    assert run.parse_reset("unknown after reset: far.rx_data[0]\nreset_unknown_outputs = 3\n") == 3


@pytest.mark.parametrize("output", ["", "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
                                    "reset_unknown_outputs = x\n"])
def test_reset_count_must_be_one_number(output):
    with pytest.raises(run.BenchError):
        run.parse_reset(output)


def test_signoff_run_without_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "MODEL_PARAMS", tmp_path / "missing.txt")
    assert run.main([]) == 1


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run.main(["--dir", str(tmp_path), "--standin"]) == 1


def test_reset_test_sees_a_missing_reset(tmp_path):
    # the same test with reset never asserted must count unknown outputs
    sources = [str(path) for path in run.RTL] + [str(run.ROOT / "tb/reset_tb.sv")]
    run.run(["iverilog", "-g2012", "-o", "reset_tb.vvp", "-s", "reset_tb", *sources], tmp_path, "build.log")
    assert run.parse_reset(run.run(["vvp", "-n", "reset_tb.vvp", "+no_reset"], tmp_path, "reset.log")) > 0
    assert run.parse_reset(run.run(["vvp", "-n", "reset_tb.vvp"], tmp_path, "reset.log")) == 0


def test_clock_error_signs_and_wrap():
    params = run.read_params(run.shifted_params(PARAMS, {"tx_clock_offset_ps": 60}))
    assert run.clock_error(params, 8) == pytest.approx(60)
    assert run.clock_error(params, 4) == pytest.approx(-4)
    late = run.read_params(run.shifted_params(PARAMS, {"far_clock_ps": 250}))
    assert run.clock_error(late, 8) == pytest.approx(-150)
    # a latch-input eye 20 ps late leaves the clock 20 ps less late against it
    assert run.clock_error(run.read_params(run.shifted_params(PARAMS, {"latch_centre_ps": 20})), 8) == pytest.approx(-20)


def test_dac_reach():
    table = " ".join(f"{2.55 * code:.2f}" for code in range(32))
    assert run.dac_reach_mv(run.read_params(PARAMS + f"dac_mv {table}\n")) == pytest.approx(79.05)
    assert run.dac_reach_mv(run.read_params(PARAMS)) == 77.5
    with pytest.raises(run.BenchError):
        run.dac_reach_mv(run.read_params(PARAMS + "dac_mv 1 2 3\n"))


def test_settle_cycles():
    params = run.read_params("bias_settle_ns_near 107.5\nbias_settle_ns_far 82.1\n")
    assert run.settle_cycles(params) == (18, 15)
    # the near die never starts its clock before the far divider is free
    params = run.read_params("bias_settle_ns_near 10\nbias_settle_ns_far 80\n")
    near, far = run.settle_cycles(params)
    assert near * 6400 > far * 6200
    with pytest.raises(run.BenchError):
        run.settle_cycles(run.read_params("bias_settle_ns_near 500\nbias_settle_ns_far 80\n"))
    with pytest.raises(run.BenchError):
        run.settle_cycles(run.read_params("bias_settle_ns_far 80\n"))


@pytest.mark.parametrize("option", ["--only", "--skip"])
def test_an_unknown_run_name_fails(option, tmp_path):
    assert run.main([option, "eye_shift_plus60,nosuchrun", "--dir", str(tmp_path)]) == 1
