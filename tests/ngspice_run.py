import re
import subprocess


def run(tmp_path, text, name="margin.sp"):
    """Run a deck in ngspice with one thread; (failed, figures printed as "name = number")."""
    path = tmp_path / name
    path.write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"}, timeout=300)
    output = done.stdout + done.stderr
    failed = done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", output)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    return failed, figures
