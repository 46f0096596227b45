import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_TEMP")


def run_script(module, *args, env=None):
    environment = {key: value for key, value in os.environ.items() if key not in SIGNOFF_VARIABLES}
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def read_figures(result, names=None):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    if names is not None:
        assert list(figures) == names
    return figures


def assert_fails(result, text):
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert text in result.stderr


# the solver logs that a measure taking --klu-log must accept or refuse
KLU_LOG = "Circuit: run\n\nUsing KLU as Direct Linear Solver\n"
SOLVER_FAULTS = [
    ("Using SPARSE 1.3 as Direct Linear Solver\n", "names SPARSE 1.3, KLU expected"),
    ("Using KLU as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n", "names KLU and SPARSE 1.3"),
    ("Circuit: run\n", "names no solver"),
]


def check_solver_logs(run, folder, args, names):
    """run(*args) with a log that names KLU alone gives names; any other log, or none, fails."""
    log = folder / "run.log"
    log.write_text(KLU_LOG)
    read_figures(run(*args, "--klu-log", str(log)), names)
    for text, fault in SOLVER_FAULTS:
        log.write_text(text)
        assert_fails(run(*args, "--klu-log", str(log)), fault)
    log.unlink()
    assert_fails(run(*args, "--klu-log", str(log)), "cannot read")
