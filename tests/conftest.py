import sys
import shutil
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


import numpy as np  # noqa: E402
import pytest  # noqa: E402


@pytest.fixture
def parameter_values():
    """A complete set of model parameters with known values, as model/extract.py hands them over."""
    from model import extract, params

    found = {key: 1.0 for key in extract.KEYS}
    for key in params.PULSES:
        found[key] = np.linspace(0, 0.3, 128)
    found["dac_mv"] = np.arange(32) * 2.5
    found["dac_mv_half"] = np.arange(32) * 2.0
    found["deskew_ps"] = found["deskew_ps_half"] = np.arange(16) * 10.0
    for key in ("centre_rise_ps", "centre_fall_ps", "centre_half_rise_ps", "centre_half_fall_ps"):
        found[key] = np.arange(16) * 10.0 - 80
    found["front_delay_ps"] = found["front_delay_ps_half"] = np.arange(6) + 600.0
    return found


def _tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed, so this test cannot run")


@pytest.fixture
def icarus():
    _tool("iverilog")
    _tool("vvp")


@pytest.fixture
def verilator():
    _tool("verilator")
