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

FIGURES = ["gain_small_db", "gain_top_db", "top_dbm", "p1db_dbm", "compressed", "expanded"]


def load(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the waveforms are written by their generators into each test's folder: 1 dB steps from
# -10 to +5 dBm with ramps between, and the bench's schedule with steps between two samples
generator = load("sweep_cases")
stepped = load("tone_sweep_cases")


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


def stepped_point(levels, change_db, a3):
    """The measure's reading on the bench's schedule: straight between the bracketing levels."""
    moved = [stepped.gain_db(level, a3=a3) - stepped.gain_db(levels[0], a3=a3) for level in levels]
    index = next(index for index, value in enumerate(moved) if abs(value) >= abs(change_db))
    fraction = (change_db - moved[index - 1]) / (moved[index] - moved[index - 1])
    return levels[index - 1] + fraction * (levels[index] - levels[index - 1])


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    for name, text in {**generator.cases(), **stepped.cases()}.items():
        (folder / name).write_text(text)
    return folder


# the cases of sweep_cases end at +5 dBm
def measured(cases, name, top_dbm=5):
    return tone_sweep.measure(str(cases / name), top_dbm)


def run_script(*args, env=None):
    return script_run.run_script("measure.tone_sweep", *args, env=env)


# known answers
@pytest.mark.parametrize("name", ["sweep_cubic.txt", "sweep_inverting.txt"])
def test_compressive_cubic(cases, name):
    figures = measured(cases, name)
    assert figures["gain_small_db"] == pytest.approx(generator.gain_db(-10), abs=0.005)
    # the top level read is the first one 1 dB off, the one above the point
    point = interpolated_point(-1, generator.A3)
    top = generator.LEVELS[next(index for index, level in enumerate(generator.LEVELS) if level > point)]
    assert figures["top_dbm"] == pytest.approx(top, abs=1e-6)
    assert figures["gain_top_db"] == pytest.approx(generator.gain_db(top), abs=0.005)
    assert figures["gain_small_db"] - figures["gain_top_db"] > 1
    assert figures["p1db_dbm"] == pytest.approx(point, abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(exact_point(-1, generator.A3), abs=0.1)
    assert figures["compressed"] == 1
    assert figures["expanded"] == 0


def test_uncompressed_sweep_gives_the_top_level(cases):
    figures = measured(cases, "sweep_linear.txt")
    assert figures["p1db_dbm"] == pytest.approx(5, abs=1e-6)
    assert figures["top_dbm"] == pytest.approx(5, abs=1e-6)
    assert figures["compressed"] == 0
    assert figures["expanded"] == 0
    assert figures["gain_small_db"] - figures["gain_top_db"] < 1


# the bench's schedule to +16 dBm
def test_stopped_sweep_known_answer(cases):
    a3 = stepped.cubic_for(stepped.COMPRESSED_AT)
    levels = stepped.stopped(stepped.SCHEDULE, a3=a3)
    figures = measured(cases, "tone_sweep_stopped.txt", top_dbm=16)
    assert figures["gain_small_db"] == pytest.approx(stepped.gain_db(levels[0], a3=a3), abs=0.005)
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(stepped.A1), abs=0.05)
    assert figures["top_dbm"] == pytest.approx(levels[-1], abs=1e-6)
    assert figures["p1db_dbm"] == pytest.approx(stepped_point(levels, -1, a3), abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(stepped.COMPRESSED_AT, abs=0.1)
    assert figures["compressed"] == 1
    assert figures["expanded"] == 0


def test_stopped_sweep_reads_every_level(cases):
    a3 = stepped.cubic_for(stepped.COMPRESSED_AT)
    levels = stepped.stopped(stepped.SCHEDULE, a3=a3)
    pins, gains, _ = tone_sweep.level_gains(str(cases / "tone_sweep_stopped.txt"))
    assert np.allclose(pins, levels, atol=1e-6)
    assert np.allclose(gains, [stepped.gain_db(level, a3=a3) for level in levels], atol=0.005)


def test_stopped_expansion_is_not_compression(cases):
    a3 = stepped.cubic_for(stepped.EXPANDED_AT, change_db=1.0)
    levels = stepped.stopped(stepped.SCHEDULE, a3=a3)
    figures = measured(cases, "tone_sweep_expanding.txt", top_dbm=16)
    assert figures["p1db_dbm"] == pytest.approx(stepped_point(levels, 1, a3), abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(stepped.EXPANDED_AT, abs=0.1)
    assert figures["compressed"] == 0
    assert figures["expanded"] == 1
    assert figures["gain_top_db"] > figures["gain_small_db"]


def test_sweep_to_the_top_is_a_bound(cases):
    figures = measured(cases, "tone_sweep_bound.txt", top_dbm=16)
    assert figures["p1db_dbm"] == pytest.approx(16, abs=1e-6)
    assert figures["top_dbm"] == pytest.approx(16, abs=1e-6)
    assert figures["compressed"] == 0
    assert figures["expanded"] == 0
    assert 0 < figures["gain_small_db"] - figures["gain_top_db"] < 1


# the bench runs the whole schedule, so levels past the first 1 dB off are not read and may not have settled
def test_levels_past_the_point_need_not_settle(cases):
    a3 = stepped.cubic_for(stepped.COMPRESSED_AT)
    levels = stepped.stopped(stepped.SCHEDULE, stop_db=1.0, a3=a3)
    figures = measured(cases, "tone_sweep_full_unsettled_past.txt", top_dbm=16)
    assert figures["p1db_dbm"] == pytest.approx(stepped_point(levels, -1, a3), abs=0.01)
    assert figures["top_dbm"] == pytest.approx(levels[-1], abs=1e-6)
    assert figures["compressed"] == 1


def test_an_unsettled_level_at_the_point_fails(cases):
    with pytest.raises(MeasureError, match="not settled"):
        tone_sweep.measure(str(cases / "tone_sweep_full_unsettled_at.txt"))


def test_a_level_that_sags_within_the_tolerance_is_read(cases):
    figures = measured(cases, "tone_sweep_settled.txt", top_dbm=16)
    assert figures["compressed"] == 1
    assert figures["p1db_dbm"] == pytest.approx(stepped.COMPRESSED_AT, abs=0.3)


# the 1 dB point from the signed change, so a gain that rose first is read where it falls through -1 dB
@pytest.mark.parametrize("gains, point, compressed", [
    ([0.0, 0.5, -1.5], 1.75, True),
    ([0.0, -0.5, -1.5], 1.5, True),
    ([0.0, 0.25, 1.25], 1.75, False),
    ([0.0, -0.2, 1.8], 1.6, False),
])
def test_point_is_interpolated_on_the_signed_change(gains, point, compressed):
    found, fell, rose = tone_sweep.deviation_point(np.array([0.0, 1.0, 2.0]), np.array(gains), top_dbm=2)
    assert found == pytest.approx(point, abs=1e-9)
    assert fell == compressed
    assert rose == (not compressed)


def test_expansion_ends_the_search(cases):
    a3 = generator.cubic_for(-4.0, change_db=1.0)
    figures = measured(cases, "sweep_expansive.txt")
    assert figures["p1db_dbm"] == pytest.approx(interpolated_point(1, a3), abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(exact_point(1, a3), abs=0.1)
    assert figures["compressed"] == 0
    assert figures["expanded"] == 1


def test_levels_are_read_from_the_envelope(cases):
    pins, gains, _ = tone_sweep.level_gains(str(cases / "sweep_cubic.txt"))
    assert np.allclose(pins, generator.LEVELS, atol=1e-6)
    assert len(gains) == 16


def test_script_prints_the_figures(cases):
    result = run_script("--file", str(cases / "sweep_cubic.txt"))
    figures = script_run.read_figures(result, FIGURES)
    assert math.isclose(figures["compressed"], 1)


def test_script_reads_the_signoff_folder(cases, tmp_path):
    (tmp_path / tone_sweep.DATA_FILE).write_text((cases / "tone_sweep_bound.txt").read_text())
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path)})
    assert script_run.read_figures(result, FIGURES)["p1db_dbm"] == 16


def test_script_takes_the_top_level(cases):
    result = run_script("--file", str(cases / "sweep_linear.txt"), "--top-dbm", "5")
    assert script_run.read_figures(result, FIGURES)["p1db_dbm"] == 5
    script_run.assert_fails(run_script("--file", str(cases / "sweep_linear.txt")), "short of 16 dBm")


def test_script_reads_only_a_log_that_names_klu_alone(cases, tmp_path):
    script_run.check_solver_logs(run_script, tmp_path, ["--file", str(cases / "tone_sweep_bound.txt")], FIGURES)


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
    script_run.assert_fails(run_script("--file", str(cases / name), "--top-dbm", "5"), text)


@pytest.mark.parametrize("name, text", [
    ("tone_sweep_short.txt", "ends at 12.00 dBm with the gain within 1 dB, short of 16 dBm"),
    ("tone_sweep_coarse.txt", "and 5.00 dBm, levels 5.00 dB apart, at most 1 dB allowed"),
    ("tone_sweep_sagging.txt", "is not settled"),
])
def test_undecided_stepped_runs_fail(cases, name, text):
    with pytest.raises(MeasureError, match=text):
        measured(cases, name, top_dbm=16)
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


@pytest.mark.parametrize("edit, text", [
    (lambda lines: lines[:-1000], "ends at 15.00 dBm with the gain within 1 dB, short of 16 dBm"),
    (lambda lines: lines[:5000] + [lines[5000].replace("e-", "e+-", 1)] + lines[5001:], "is not a number"),
])
def test_cut_or_garbled_stepped_sweep_fails(cases, tmp_path, edit, text):
    lines = (cases / "tone_sweep_bound.txt").read_text().splitlines()
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(edit(lines)) + "\n")
    script_run.assert_fails(run_script("--file", str(bad)), text)


def test_nan_fails(cases, tmp_path):
    lines = (cases / "sweep_cubic.txt").read_text().splitlines()
    fields = lines[4000].split()
    fields[1] = "nan"
    lines[4000] = " " + "  ".join(fields)
    bad = tmp_path / "nan.txt"
    bad.write_text("\n".join(lines) + "\n")
    script_run.assert_fails(run_script("--file", str(bad)), "not finite")
