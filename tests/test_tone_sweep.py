import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from measure import tone_sweep  # noqa: E402
from measure.figures import MeasureError  # noqa: E402
import script_run  # noqa: E402

FIGURES = ["gain_small_db", "gain_top_db", "p1db_dbm", "compressed", "expanded"]

# the waveforms are written by their generator into each test's folder
spec = importlib.util.spec_from_file_location("sweep_cases", CASES / "sweep_cases.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def exact_point(change_db, a3):
    """Input level where the cubic's gain has moved change_db from the lowest level's, by bisection."""
    target = generator.gain_db(generator.LEVELS[0], a3=a3) + change_db
    low, high = generator.LEVELS[0], generator.LEVELS[-1]
    for _ in range(60):
        middle = (low + high) / 2
        moved = generator.gain_db(middle, a3=a3) - target
        if (moved > 0) == (change_db < 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def interpolated_point(change_db, a3):
    """The same point read as the measure reads it, straight between the bracketing levels."""
    levels = np.array(generator.LEVELS, dtype=float)
    moved = np.array([abs(generator.gain_db(level, a3=a3) - generator.gain_db(levels[0], a3=a3)) for level in levels])
    index = int(np.argmax(moved >= abs(change_db)))
    fraction = (abs(change_db) - moved[index - 1]) / (moved[index] - moved[index - 1])
    return levels[index - 1] + fraction


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    for name, text in generator.cases().items():
        (folder / name).write_text(text)
    return folder


def measured(cases, name):
    return tone_sweep.measure(str(cases / name))


def run_script(*args, env=None):
    return script_run.run_script("measure.tone_sweep", *args, env=env)


# known answers
@pytest.mark.parametrize("name", ["sweep_cubic.txt", "sweep_inverting.txt"])
def test_compressive_cubic(cases, name):
    figures = measured(cases, name)
    assert figures["gain_small_db"] == pytest.approx(generator.gain_db(-10), abs=0.005)
    assert figures["gain_top_db"] == pytest.approx(generator.gain_db(5), abs=0.005)
    assert figures["p1db_dbm"] == pytest.approx(interpolated_point(-1, generator.A3), abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(exact_point(-1, generator.A3), abs=0.1)
    assert figures["compressed"] == 1
    assert figures["expanded"] == 0


def test_uncompressed_sweep_gives_the_top_level(cases):
    figures = measured(cases, "sweep_linear.txt")
    assert figures["p1db_dbm"] == pytest.approx(5, abs=1e-6)
    assert figures["compressed"] == 0
    assert figures["expanded"] == 0
    assert figures["gain_small_db"] - figures["gain_top_db"] < 1


def test_expansion_ends_the_search(cases):
    a3 = generator.cubic_for(-4.0, change_db=1.0)
    figures = measured(cases, "sweep_expansive.txt")
    assert figures["p1db_dbm"] == pytest.approx(interpolated_point(1, a3), abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(exact_point(1, a3), abs=0.1)
    assert figures["compressed"] == 0
    assert figures["expanded"] == 1


def test_levels_are_read_from_the_envelope(cases):
    pins, gains = tone_sweep.level_gains(str(cases / "sweep_cubic.txt"))
    assert np.allclose(pins, generator.LEVELS, atol=1e-6)
    assert len(gains) == 16


def test_script_prints_the_figures(cases):
    result = run_script("--file", str(cases / "sweep_cubic.txt"))
    figures = script_run.read_figures(result, FIGURES)
    assert math.isclose(figures["compressed"], 1)


def test_script_reads_the_signoff_folder(cases, tmp_path):
    (tmp_path / tone_sweep.DATA_FILE).write_text((cases / "sweep_linear.txt").read_text())
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path)})
    assert script_run.read_figures(result, FIGURES)["p1db_dbm"] == 5

def test_script_reads_only_a_log_that_names_klu_alone(cases, tmp_path):
    script_run.check_solver_logs(run_script, tmp_path, ["--file", str(cases / "sweep_linear.txt")], FIGURES)



# inputs that must fail
@pytest.mark.parametrize("name, text", [
    ("sweep_drifting.txt", "is not settled"),
    ("sweep_two_levels.txt", "2 level(s) held"),
    ("sweep_short_hold.txt", "0 level(s) held"),
    ("sweep_falling.txt", "does not rise"),
    ("sweep_no_header.txt", "is not 'time"),
])
def test_undecided_runs_fail(cases, name, text):
    with pytest.raises(MeasureError, match=text.replace("(", r"\(").replace(")", r"\)")):
        measured(cases, name)
    script_run.assert_fails(run_script("--file", str(cases / name)), text)


def test_missing_file_fails(tmp_path):
    script_run.assert_fails(run_script("--file", str(tmp_path / "absent.txt")), "cannot read")


def test_missing_signoff_folder_fails(tmp_path):
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout.strip() == ""


@pytest.mark.parametrize("old, new, text", [
    ("e-0", "x-0", "is not a number"),
    ("e-0", "e-0 1.0", "5 values, 4 expected"),
])
def test_garbled_line_fails(cases, tmp_path, old, new, text):
    lines = (cases / "sweep_cubic.txt").read_text().splitlines()
    lines[3000] = lines[3000].replace(old, new, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    script_run.assert_fails(run_script("--file", str(garbled)), text)


def test_nan_fails(cases, tmp_path):
    lines = (cases / "sweep_cubic.txt").read_text().splitlines()
    fields = lines[4000].split()
    fields[1] = "nan"
    lines[4000] = " " + "  ".join(fields)
    bad = tmp_path / "nan.txt"
    bad.write_text("\n".join(lines) + "\n")
    script_run.assert_fails(run_script("--file", str(bad)), "not finite")
