"""Building and running the model's testbenches in Icarus or Verilator."""
import fcntl
import hashlib
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model/slice_params.sv", ROOT / "model/slice_analog.sv"]
INCLUDE = [ROOT / "model", ROOT / "tb"]
CACHE = ROOT / "build/verilator"


class SimulationError(RuntimeError):
    pass


def verilator_command(sources, top, mdir, cxx_opt):
    include = [f"-I{path}" for path in INCLUDE]
    # one job, since the machine is shared; the C++ is built at -O0 in one translation unit because the
    # build takes far longer than any of the model's runs
    flags = f"OPT_FAST={cxx_opt} OPT_SLOW={cxx_opt} OPT_GLOBAL={cxx_opt} VM_PARALLEL_BUILDS=0"
    return ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1",
            "--top-module", top, "-O2", "-MAKEFLAGS", flags, "--Mdir", str(mdir), "-o", top, *include, *sources]


def build_key(sources, top, cxx_opt):
    """Digest of what a Verilator build reads: the tool's version, the options, every source and include file."""
    digest = hashlib.sha256()
    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout
    digest.update(f"{version}\n{top}\n{cxx_opt}\n".encode())
    digest.update(" ".join(verilator_command([], top, "MDIR", cxx_opt)).encode())
    included = sorted(path for folder in INCLUDE for path in folder.iterdir()
                      if path.suffix in (".sv", ".svh", ".vh", ".v"))
    for path in [*map(Path, sources), *included]:
        digest.update(f"\n{path.name}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def cached_verilator(sources, top, folder, cxx_opt):
    """Build once for each distinct set of sources; a build of the same sources is reused.

    Every bench that trains on the model compiles the same testbench, and each build takes about 40
    CPU s, so the image is kept under build/verilator by the digest of its inputs. A lock lets
    benches that run at once wait for one build instead of making their own.
    """
    key = build_key(sources, top, cxx_opt)
    home = CACHE / key
    CACHE.mkdir(parents=True, exist_ok=True)
    image = home / "obj_dir" / top
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (home / "built").is_file():
            shutil.rmtree(home, ignore_errors=True)
            scratch = CACHE / f"{key}.partial{os.getpid()}"
            shutil.rmtree(scratch, ignore_errors=True)
            scratch.mkdir()
            done = subprocess.run(verilator_command(sources, top, scratch / "obj_dir", cxx_opt),
                                  cwd=scratch, capture_output=True, text=True)
            (scratch / "build-verilator.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0:
                (folder / "build-verilator.log").write_text(done.stdout + done.stderr)
                lines = [line for line in (done.stderr or done.stdout).splitlines() if "rror" in line]
                raise SimulationError(f"verilator build of {top} failed: {(lines or ['see the build log'])[0][:300]}")
            (scratch / "built").write_text(key + "\n")
            scratch.rename(home)
            note = f"built in {home}\n"
        else:
            note = f"reused the build in {home}, made from the same sources\n"
    if not image.is_file():
        raise SimulationError(f"verilator build of {top}: {image} is missing")
    (folder / "build-verilator.log").write_text(note + (home / "build-verilator.log").read_text())
    return [str(image)]


def build(sources, top, folder, simulator="verilator", cxx_opt="-O0"):
    """Compile the sources with top as the root; returns the command that runs the result."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(Path(source).resolve()) for source in sources]
    if simulator == "verilator":
        return cached_verilator(sources, top, folder, cxx_opt)
    if simulator != "icarus":
        raise ValueError(f"unknown simulator {simulator}")
    image = folder / f"{top}.vvp"
    include = [f"-I{path}" for path in INCLUDE]
    done = subprocess.run(["iverilog", "-g2012", *include, "-s", top, "-o", str(image), *sources],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"build-{simulator}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = [line for line in (done.stderr or done.stdout).splitlines() if "rror" in line]
        raise SimulationError(f"{simulator} build of {top} failed: {(lines or ['see the build log'])[0][:300]}")
    return ["vvp", "-n", str(image)]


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
