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
