import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from measure import mirror_step  # noqa: E402
from measure.figures import MeasureError  # noqa: E402
import script_run  # noqa: E402

FIGURES = ["overshoot_pct", "reversal_pct", "change_ma", "supply_ma"]

# the supply-current cases are written by their generator into each test's folder
spec = importlib.util.spec_from_file_location("make_mirror_step_cases", CASES / "make_mirror_step_cases.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

OVERSHOOT_PCT = 100 * generator.OVERSHOOT
REVERSAL_PCT = 100 * (generator.OVERSHOOT + generator.OVERSHOOT ** 2)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_step")
    for name, text in generator.cases().items():
        (folder / name).write_text(text)
    return folder


def measured(cases, name):
    return mirror_step.measure(str(cases / name))


def run_script(*args, env=None):
    return script_run.run_script("measure.mirror_step", *args, env=env)


# known answers
def test_second_order_overshoot(cases):
    figures = measured(cases, "mirror_step_second_order.txt")
    assert figures["overshoot_pct"] == pytest.approx(OVERSHOOT_PCT, abs=0.05)
    assert figures["reversal_pct"] == pytest.approx(REVERSAL_PCT, abs=0.05)
    assert figures["change_ma"] == pytest.approx(generator.CHANGE_MA, rel=1e-6)
    assert figures["supply_ma"] == pytest.approx(generator.BEFORE_MA, rel=1e-6)


def test_falling_step_reads_the_same_overshoot(cases):
    figures = measured(cases, "mirror_step_falling.txt")
    assert figures["overshoot_pct"] == pytest.approx(OVERSHOOT_PCT, abs=0.05)
    assert figures["change_ma"] == pytest.approx(-generator.CHANGE_MA, rel=1e-6)


def test_overshoot_is_relative_to_the_change(cases):
    figures = measured(cases, "mirror_step_double.txt")
    assert figures["overshoot_pct"] == pytest.approx(OVERSHOOT_PCT, abs=0.05)
    assert figures["change_ma"] == pytest.approx(2 * generator.CHANGE_MA, rel=1e-6)


def test_first_order_has_no_overshoot(cases):
    figures = measured(cases, "mirror_step_first_order.txt")
    assert figures["overshoot_pct"] == 0
    assert figures["reversal_pct"] == 0


def test_dip_below_the_settled_value(cases):
    figures = measured(cases, "mirror_step_dip.txt")
    assert figures["overshoot_pct"] == 0
    assert figures["reversal_pct"] == pytest.approx(30.0, abs=0.01)


def test_script_prints_the_figures(cases):
    result = run_script("--file", str(cases / "mirror_step_second_order.txt"))
    figures = script_run.read_figures(result, FIGURES)
    assert figures["overshoot_pct"] == pytest.approx(OVERSHOOT_PCT, abs=0.05)


def test_script_reads_the_signoff_folder(cases, tmp_path):
    (tmp_path / mirror_step.DATA_FILE).write_text((cases / "mirror_step_first_order.txt").read_text())
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path)})
    assert script_run.read_figures(result, FIGURES)["overshoot_pct"] == 0


# inputs that must fail
@pytest.mark.parametrize("name, text", [
    ("mirror_step_flat.txt", "does not change"),
    ("mirror_step_no_edge.txt", "does not go from 0 to 1"),
    ("mirror_step_short.txt", "less than the"),
    ("mirror_step_drifting.txt", "not settled in the final window"),
    ("mirror_step_early_drift.txt", "not settled in the pre-step window"),
])
def test_bad_runs_fail(cases, name, text):
    with pytest.raises(MeasureError, match=text):
        measured(cases, name)
    script_run.assert_fails(run_script("--file", str(cases / name)), text)


def test_missing_file_fails(tmp_path):
    script_run.assert_fails(run_script("--file", str(tmp_path / "absent.txt")), "cannot read")


def test_missing_signoff_folder_fails(tmp_path):
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_garbled_value_fails(cases, tmp_path):
    lines = (cases / "mirror_step_first_order.txt").read_text().splitlines()
    lines[700] = lines[700].replace("e-07", "x-07", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    script_run.assert_fails(run_script("--file", str(garbled)), "garbled.txt:")


def test_truncated_row_fails(cases, tmp_path):
    lines = (cases / "mirror_step_first_order.txt").read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:2])
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines) + "\n")
    script_run.assert_fails(run_script("--file", str(truncated)), "2 values, 4 expected")
