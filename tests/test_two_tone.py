import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from measure import two_tone  # noqa: E402
from measure.figures import MeasureError  # noqa: E402
import script_run  # noqa: E402

FIGURES = ["p_fund_dbm", "p_im3_dbm", "iip3_dbm", "im3_sign"]

# the output waveforms are written by their generator into each test's folder
spec = importlib.util.spec_from_file_location("two_tone_cases", CASES / "two_tone_cases.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def output_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


# fundamental and lower product of the cubic at -10 dBm a tone, compression included
TONE = generator.amplitude(generator.PIN_DBM)
FUND_DBM = output_dbm(generator.A1 * TONE + 2.25 * generator.A3 * TONE ** 3)
IM3_DBM = output_dbm(0.75 * abs(generator.A3) * TONE ** 3)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_tone")
    for name, text in generator.cases().items():
        (folder / name).write_text(text)
    return folder


def measured(cases, name, **options):
    return two_tone.measure(str(cases / name), **options)


def run_script(*args, env=None):
    return script_run.run_script("measure.two_tone", *args, env=env)


# known answers
def test_cubic_intercept(cases):
    figures = measured(cases, "two_tone_cubic.txt")
    assert figures["iip3_dbm"] == pytest.approx(generator.IIP3_DBM, abs=0.01)
    assert figures["p_fund_dbm"] == pytest.approx(FUND_DBM, abs=1e-6)
    assert figures["p_im3_dbm"] == pytest.approx(IM3_DBM, abs=1e-6)
    assert figures["im3_sign"] == -1


def test_expansive_cubic_has_a_positive_sign(cases):
    figures = measured(cases, "two_tone_expansive.txt")
    assert figures["im3_sign"] == 1
    assert figures["iip3_dbm"] == pytest.approx(generator.IIP3_DBM, abs=0.01)


def test_sign_follows_the_cubic_relative_to_the_gain(cases):
    assert measured(cases, "two_tone_inverting.txt")["im3_sign"] == -1


def test_a_delay_changes_nothing(cases):
    plain = measured(cases, "two_tone_cubic.txt")
    delayed = measured(cases, "two_tone_delayed.txt")
    for name in FIGURES:
        assert delayed[name] == pytest.approx(plain[name], abs=1e-6)


@pytest.mark.parametrize("name", ["two_tone_second_weaker.txt", "two_tone_first_weaker.txt"])
def test_weaker_tone_and_stronger_product_in_both_orders(cases, name):
    # tones 2 dB apart: the weaker tone 2 dB down, the stronger product 4 dB up on the weaker's cube
    figures = measured(cases, name)
    weak = generator.amplitude(generator.PIN_DBM - 2)
    strong = generator.amplitude(generator.PIN_DBM)
    assert figures["p_fund_dbm"] == pytest.approx(FUND_DBM - 2, abs=0.01)
    assert figures["p_im3_dbm"] == pytest.approx(output_dbm(0.75 * abs(generator.A3) * strong ** 2 * weak), abs=1e-6)


def test_pin_moves_the_intercept(cases):
    assert measured(cases, "two_tone_cubic.txt", pin_dbm=-20)["iip3_dbm"] == pytest.approx(
        generator.IIP3_DBM - 10, abs=0.01)


def test_shift_compares_the_last_two_beat_periods(cases):
    assert measured(cases, "two_tone_cubic.txt", shift=True)["iip3_shift_db"] < 1e-6
    assert measured(cases, "two_tone_drift.txt", shift=True)["iip3_shift_db"] == pytest.approx(
        10 * math.log10(1.5), abs=0.01)


def test_a_start_transient_before_the_last_beat_period_is_left_out(cases):
    assert measured(cases, "two_tone_start.txt")["iip3_dbm"] == pytest.approx(generator.IIP3_DBM, abs=0.01)
    with pytest.raises(MeasureError, match="beat period before the last: .* floor"):
        measured(cases, "two_tone_start.txt", shift=True)


def test_script_prints_the_figures(cases):
    result = run_script("--file", str(cases / "two_tone_cubic.txt"), "--pin", "-10")
    figures = script_run.read_figures(result, FIGURES)
    assert figures["iip3_dbm"] == pytest.approx(generator.IIP3_DBM, abs=0.01)


def test_script_reads_the_signoff_folder(cases, tmp_path):
    (tmp_path / two_tone.DATA_FILE).write_text((cases / "two_tone_cubic.txt").read_text())
    result = run_script("--shift", env={"SIGNOFF_DIR": str(tmp_path)})
    figures = script_run.read_figures(result, FIGURES + ["iip3_shift_db"])
    assert figures["im3_sign"] == -1

def test_script_reads_only_a_log_that_names_klu_alone(cases, tmp_path):
    script_run.check_solver_logs(run_script, tmp_path, ["--shift", "--file", str(cases / "two_tone_cubic.txt")], FIGURES + ["iip3_shift_db"])



# inputs that must fail
@pytest.mark.parametrize("name, options, text", [
    ("two_tone_linear.txt", {}, "within 20 dB of the floor"),
    ("two_tone_quadrature.txt", {}, "too near quadrature"),
    ("two_tone_short.txt", {}, "less than 1 beat period"),
    ("two_tone_one_beat.txt", {"shift": True}, "less than 2 beat period"),
    ("two_tone_uneven.txt", {}, "not on a uniform grid"),
    ("two_tone_off_grid.txt", {}, "not a whole number"),
    ("two_tone_coarse.txt", {}, "fewer than 10 samples"),
    ("two_tone_no_header.txt", {}, "is not 'time'"),
])
def test_undecided_runs_fail(cases, name, options, text):
    with pytest.raises(MeasureError, match=text):
        measured(cases, name, **options)
    args = ["--file", str(cases / name)] + (["--shift"] if options else [])
    script_run.assert_fails(run_script(*args), text)


def test_missing_file_fails(tmp_path):
    script_run.assert_fails(run_script("--file", str(tmp_path / "absent.txt")), "cannot read")


def test_missing_signoff_folder_fails(tmp_path):
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    script_run.assert_fails(run_script("--file", str(empty)), "empty file")


@pytest.mark.parametrize("old, new, text", [
    ("e-0", "x-0", "is not a number"),
    ("e-0", "e-0 nan", "values, 2 expected"),
])
def test_garbled_line_fails(cases, tmp_path, old, new, text):
    lines = (cases / "two_tone_cubic.txt").read_text().splitlines()
    lines[3000] = lines[3000].replace(old, new, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    script_run.assert_fails(run_script("--file", str(garbled)), text)


def test_nan_value_fails(cases, tmp_path):
    lines = (cases / "two_tone_cubic.txt").read_text().splitlines()
    fields = lines[4000].split()
    lines[4000] = f" {fields[0]}  nan"
    bad = tmp_path / "nan.txt"
    bad.write_text("\n".join(lines) + "\n")
    script_run.assert_fails(run_script("--file", str(bad)), "not finite")
