"""Building and running the model's testbenches in Icarus or Verilator."""
import hashlib
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model/slice_params.sv", ROOT / "model/slice_analog.sv"]
INCLUDE = [ROOT / "model", ROOT / "tb"]
PREBUILT = ROOT / "build/verilator"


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
        name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path.name
        digest.update(f"\n{name}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def prebuilt_image(sources, top, cxx_opt="-O0"):
    """The image that `make model-tb` built from exactly these sources, or None."""
    home = PREBUILT / build_key(sources, top, cxx_opt)
    image = home / "obj_dir" / top
    return image if (home / "built").is_file() and image.is_file() else None


def compile_verilator(sources, top, folder, cxx_opt):
    """Build into folder/obj_dir; returns the image."""
    done = subprocess.run(verilator_command(sources, top, folder / "obj_dir", cxx_opt),
                          cwd=folder, capture_output=True, text=True)
    (folder / "build-verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = [line for line in (done.stderr or done.stdout).splitlines() if "rror" in line]
        raise SimulationError(f"verilator build of {top} failed: {(lines or ['see the build log'])[0][:300]}")
    image = folder / "obj_dir" / top
    if not image.is_file():
        raise SimulationError(f"verilator build of {top}: {image} is missing")
    return image


def prebuild(sources, top, cxx_opt="-O0"):
    """Build ahead of the benches, under build/verilator by the digest of the inputs; returns the image.

    Every bench that trains on the model compiles the same testbench, at about 40 CPU s a build. The
    Makefile builds it once before the sign-off run, and a bench uses that image only when the digest of
    its own sources finds it, so a changed source is always compiled again in the bench's folder.
    """
    sources = [str(Path(source).resolve()) for source in sources]
    key = build_key(sources, top, cxx_opt)
    home = PREBUILT / key
    scratch = PREBUILT / f"{key}.partial"
    shutil.rmtree(home, ignore_errors=True)
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    compile_verilator(sources, top, scratch, cxx_opt)
    (scratch / "built").write_text(key + "\n")
    scratch.rename(home)
    return home / "obj_dir" / top


def build(sources, top, folder, simulator="verilator", cxx_opt="-O0"):
    """Compile the sources with top as the root; returns the command that runs the result."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(Path(source).resolve()) for source in sources]
    if simulator == "verilator":
        image = prebuilt_image(sources, top, cxx_opt)
        if image is None:
            return [str(compile_verilator(sources, top, folder, cxx_opt))]
        (folder / "build-verilator.log").write_text(f"image {image}, built by make model-tb from the same sources\n")
        return [str(image)]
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
