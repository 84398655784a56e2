"""Building and running the model's testbenches in Icarus or Verilator."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model/slice_params.sv", ROOT / "model/slice_analog.sv"]
INCLUDE = [ROOT / "model", ROOT / "tb"]


class SimulationError(RuntimeError):
    pass


def build(sources, top, folder, simulator="verilator", cxx_opt="-O0"):
    """Compile the sources with top as the root; returns the command that runs the result."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(Path(source).resolve()) for source in sources]
    include = [f"-I{path}" for path in INCLUDE]
    if simulator == "icarus":
        image = folder / f"{top}.vvp"
        command = ["iverilog", "-g2012", *include, "-s", top, "-o", str(image), *sources]
        runner = ["vvp", "-n", str(image)]
    elif simulator == "verilator":
        # one job, since the machine is shared; the C++ is built at -O0 because the build takes far
        # longer than any of the model's runs
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1",
                   "--top-module", top, "-O2", "-MAKEFLAGS", f"OPT_FAST={cxx_opt} OPT_SLOW={cxx_opt} OPT_GLOBAL={cxx_opt}",
                   "--Mdir", str(folder / "obj_dir"), "-o", top, *include, *sources]
        runner = [str(folder / "obj_dir" / top)]
    else:
        raise ValueError(f"unknown simulator {simulator}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"build-{simulator}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = [line for line in (done.stderr or done.stdout).splitlines() if "rror" in line]
        raise SimulationError(f"{simulator} build of {top} failed: {(lines or ['see the build log'])[0][:300]}")
    return runner


def run(runner, folder, plusargs=(), log="run.log"):
    """Run a built testbench; a fatal, an error or a missing $finish raises SimulationError."""
    done = subprocess.run([*runner, *plusargs], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(folder) / log).write_text(text)
    trouble = [line for line in text.splitlines() if line.startswith(("FATAL", "ERROR", "%Fatal", "%Error"))
               or "Assertion failed" in line]
    if done.returncode != 0 or trouble or "$finish" not in text:
        raise SimulationError(f"{runner[-1]} failed: {(trouble or [f'exit {done.returncode}'])[0][:300]}")
    return text
