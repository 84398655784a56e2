import re
import subprocess

import pytest

from tb import run

ROOT = run.ROOT


@pytest.mark.usefixtures("icarus")
def test_offset_cal_centres_between_the_trip_points(tmp_path):
    sources = [ROOT / "rtl/spalatch_pkg.sv", ROOT / "rtl/offset_cal.sv", ROOT / "tb/offset_cal_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "offset_cal_tb", "-o", "tb.vvp", *map(str, sources)],
                   cwd=tmp_path, check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    figures = dict(re.findall(r"^(offset_cal_\w+) = (\d+)$", text, re.M))
    assert figures == {"offset_cal_runs": "51", "offset_cal_misses": "0"}, text
