import importlib.util
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from measure import mode_settle  # noqa: E402
from measure.figures import MeasureError  # noqa: E402
import script_run  # noqa: E402

FIGURES = ["settle_fall_ns", "settle_rise_ns", "mode_settle_ns", "power_low_mw", "power_high_mw"]

# the waveforms are written by their generator into each test's folder
spec = importlib.util.spec_from_file_location("mode_step_cases", CASES / "mode_step_cases.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

# a window of whole cycles averages the tone, so a crossing reads within half a window
HALF_WINDOW_NS = 1e9 * mode_settle.CYCLES / mode_settle.FREQUENCY / 2
FALL_NS = 1e9 * generator.SETTLE_FALL
RISE_NS = 1e9 * generator.SETTLE_RISE


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mode_step")
    for name, text in generator.cases().items():
        (folder / name).write_text(text)
    return folder


def measured(cases, name):
    return mode_settle.measure(str(cases / name))


def run_script(*args, env=None):
    return script_run.run_script("measure.mode_settle", *args, env=env)


# known answers
@pytest.mark.parametrize("name", ["mode_step_fall_first.txt", "mode_step_rise_first.txt"])
def test_known_settling_in_both_orders(cases, name):
    figures = measured(cases, name)
    assert figures["settle_fall_ns"] == pytest.approx(FALL_NS, abs=HALF_WINDOW_NS)
    assert figures["settle_rise_ns"] == pytest.approx(RISE_NS, abs=HALF_WINDOW_NS)
    assert figures["mode_settle_ns"] == figures["settle_rise_ns"]
    assert figures["power_low_mw"] == pytest.approx(generator.POWER_LOW_MW, rel=1e-3)
    assert figures["power_high_mw"] == pytest.approx(generator.POWER_HIGH_MW, rel=1e-3)


def test_current_back_into_the_supply_reads_as_a_magnitude(cases):
    figures = measured(cases, "mode_step_backflow.txt")
    assert figures["power_low_mw"] == pytest.approx(4e-5, rel=1e-3)


def test_the_worst_edge_is_the_larger(cases):
    assert generator.SETTLE_RISE > generator.SETTLE_FALL
    figures = measured(cases, "mode_step_fall_first.txt")
    assert figures["settle_rise_ns"] - figures["settle_fall_ns"] > 30


def test_script_prints_the_figures(cases):
    result = run_script("--file", str(cases / "mode_step_fall_first.txt"))
    figures = script_run.read_figures(result, FIGURES)
    assert figures["mode_settle_ns"] == pytest.approx(RISE_NS, abs=HALF_WINDOW_NS)


def test_script_reads_the_signoff_folder(cases, tmp_path):
    (tmp_path / mode_settle.DATA_FILE).write_text((cases / "mode_step_rise_first.txt").read_text())
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path)})
    assert script_run.read_figures(result, FIGURES)["settle_fall_ns"] == pytest.approx(FALL_NS, abs=HALF_WINDOW_NS)

def test_script_reads_only_a_log_that_names_klu_alone(cases, tmp_path):
    script_run.check_solver_logs(run_script, tmp_path, ["--file", str(cases / "mode_step_fall_first.txt")], FIGURES)



# inputs that must fail
@pytest.mark.parametrize("name, text", [
    ("mode_step_unsettled.txt", "low-gain segment is not settled"),
    ("mode_step_slow_rise.txt", "high-gain segment is not settled"),
    ("mode_step_short.txt", "too short"),
    ("mode_step_three_edges.txt", "3 edge(s)"),
    ("mode_step_no_edge.txt", "does not move"),
    ("mode_step_no_tone.txt", "no tone"),
    ("mode_step_inverted_power.txt", "wrong sign"),
    ("mode_step_inverted_pin.txt", "is not below"),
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


def test_other_columns_fail(cases, tmp_path):
    text = (cases / "mode_step_fall_first.txt").read_text().replace("v(gain_drive)", "v(gain)")
    other = tmp_path / "other.txt"
    other.write_text(text)
    script_run.assert_fails(run_script("--file", str(other)), "header")


@pytest.mark.parametrize("old, new, text", [
    ("e-0", "x-0", "is not a number"),
    ("e-0", "e-0 1.0", "6 values, 5 expected"),
])
def test_garbled_line_fails(cases, tmp_path, old, new, text):
    lines = (cases / "mode_step_fall_first.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace(old, new, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    script_run.assert_fails(run_script("--file", str(garbled)), text)


def test_repeated_time_fails(cases, tmp_path):
    lines = (cases / "mode_step_fall_first.txt").read_text().splitlines()
    lines[7001] = lines[7000]
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("\n".join(lines) + "\n")
    script_run.assert_fails(run_script("--file", str(repeated)), "not strictly increasing")


# the long transients of the configuration, each with klu in its deck and the check in its post
def test_the_long_transients_check_their_solver():
    benches = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff" / "ennead_front.toml").read_text())["bench"]}
    for name, module in (("mode_step", "mode_settle"), ("two_tone_low", "two_tone"), ("tone_sweep_low", "tone_sweep")):
        bench = benches[name]
        assert bench["post"].startswith(f"python3 -m measure.{module} "), name
        assert bench["post"].endswith(" --klu-log $SIGNOFF_DIR/run.log"), name
        deck = (ROOT / bench["deck"]).read_text().splitlines()
        assert ".option klu" in deck, name
