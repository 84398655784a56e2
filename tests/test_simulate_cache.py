import shutil

import pytest

from model import simulate

needs_verilator = pytest.mark.skipif(shutil.which("verilator") is None, reason="Verilator is not installed")
SELFTEST = [*simulate.MODEL, simulate.ROOT / "model/tb_selftest.sv"]


@needs_verilator
def test_key_follows_every_source(tmp_path):
    first = tmp_path / "a.sv"
    first.write_text("module a; initial $finish; endmodule\n")
    before = simulate.build_key([first], "a", "-O0")
    assert simulate.build_key([first], "a", "-O0") == before
    first.write_text("module a; initial begin $display(1); $finish; end endmodule\n")
    assert simulate.build_key([first], "a", "-O0") != before
    assert simulate.build_key([first], "a", "-O1") != simulate.build_key([first], "a", "-O0")


@needs_verilator
def test_same_sources_reuse_one_build(tmp_path):
    one = simulate.build(SELFTEST, "tb_selftest", tmp_path / "one")
    two = simulate.build(SELFTEST, "tb_selftest", tmp_path / "two")
    assert one == two
    assert (tmp_path / "two" / "build-verilator.log").read_text().startswith("reused")


@needs_verilator
def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire x = ; endmodule\n")
    with pytest.raises(simulate.SimulationError):
        simulate.build([broken], "broken", tmp_path / "run")
    assert "rror" in (tmp_path / "run" / "build-verilator.log").read_text()


def test_missing_source_fails(tmp_path):
    with pytest.raises(OSError):
        simulate.build([tmp_path / "absent.sv"], "absent", tmp_path / "run")
