
import pytest

from model import simulate

needs_verilator = pytest.mark.usefixtures("verilator")


def small_bench(folder, text="module tiny; initial begin $display(\"tiny = 1\"); $finish; end endmodule\n"):
    source = folder / "tiny.sv"
    source.write_text(text)
    return source


@needs_verilator
def test_key_follows_every_source(tmp_path):
    source = small_bench(tmp_path)
    before = simulate.build_key([source], "tiny", "-O0")
    assert simulate.build_key([source], "tiny", "-O0") == before
    small_bench(tmp_path, "module tiny; initial $finish; endmodule\n")
    assert simulate.build_key([source], "tiny", "-O0") != before
    assert simulate.build_key([source], "tiny", "-O1") != simulate.build_key([source], "tiny", "-O0")


@needs_verilator
def test_prebuilt_image_serves_only_its_own_sources(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "PREBUILT", tmp_path / "prebuilt")
    source = small_bench(tmp_path)
    image = simulate.prebuild([source], "tiny")
    runner = simulate.build([source], "tiny", tmp_path / "bench")
    assert runner == [str(image)]
    assert "make model-tb" in (tmp_path / "bench" / "build-verilator.log").read_text()
    assert "tiny = 1" in simulate.run(runner, tmp_path / "bench")

    small_bench(tmp_path, "module tiny; initial begin $display(\"tiny = 2\"); $finish; end endmodule\n")
    changed = simulate.build([source], "tiny", tmp_path / "changed")
    assert changed != [str(image)]
    assert changed[0].startswith(str(tmp_path / "changed"))
    assert "tiny = 2" in simulate.run(changed, tmp_path / "changed")


@needs_verilator
def test_broken_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "PREBUILT", tmp_path / "prebuilt")
    broken = small_bench(tmp_path, "module tiny; wire x = ; endmodule\n")
    with pytest.raises(simulate.SimulationError):
        simulate.build([broken], "tiny", tmp_path / "run")
    assert "rror" in (tmp_path / "run" / "build-verilator.log").read_text()
    with pytest.raises(simulate.SimulationError):
        simulate.prebuild([broken], "tiny")
    assert not list((tmp_path / "prebuilt").glob("*/built"))


def test_missing_source_fails(tmp_path):
    with pytest.raises(OSError):
        simulate.build([tmp_path / "absent.sv"], "absent", tmp_path / "run")
