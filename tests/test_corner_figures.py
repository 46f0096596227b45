import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "corner_figures"

spec = importlib.util.spec_from_file_location("corner_figures", ROOT / "runs" / "corner_figures.py")
corner_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corner_figures)


def expected():
    return corner_figures.expected_runs(
        corner_figures.read_config(Path("tests/cases/corner_figures/config.toml")))


def test_log_known_answer():
    figures = corner_figures.parse_log(CASES / "spec" / "sp" / "tt" / "run.log")
    assert figures == [("s11_db", "-1.166689e+01"), ("s21_db", "1.393576e+01"), ("s22_db", "-2.633619e+00")]


def test_corners_follow_the_rows():
    benches = expected()
    assert list(benches) == ["sp", "noise", "op"]
    assert benches["sp"] == (["run.log"], {"tt": "tt", "ss_cold": "ss_cold"})
    assert benches["noise"] == (["run.log", "post.log"], {"tt": "tt"})
    assert benches["op"][1] == {"tt temp=85 vdd=1.98": "tt_temp_85_vdd_1.98",
                                "ss_cold temp=85 vdd=1.98": "ss_cold_temp_85_vdd_1.98"}


def test_a_bench_that_no_row_reads_is_left_out():
    config = {"corner": [{"name": "tt"}, {"name": "ss"}],
              "bench": [{"name": "sp", "deck": "sp.spice"}, {"name": "touchstone", "deck": "touchstone.spice"}],
              "spec": [{"name": "s21", "figure": "sp.s21_db", "min": 10}]}
    benches = corner_figures.expected_runs(config)
    assert list(benches) == ["sp"]
    assert benches["sp"][1] == {"tt": "tt", "ss": "ss"}


def test_tree_known_answer():
    rows = corner_figures.collect(CASES / "spec", expected())
    assert len(rows) == 13
    assert ("sp", "s21_db", "ss_cold", "1.277451e+01") in rows
    assert ("noise", "nf_db", "tt", "1.53668") in rows
    assert ("op", "vce_max_v", "ss_cold temp=85 vdd=1.98", "1.28204") in rows


@pytest.mark.parametrize("line, text", [
    ("s21_db              =  1.393576e+01 dB", "unparsed figure line"),
    ("s21_db = 1.39.3", "not a number"),
    ("s21_db = nan", "not finite"),
    ("s21_db =", "unparsed figure line"),
    ("s11_db              =  -1.166689e+01 at=", "unparsed figure line"),
])
def test_garbled_line_fails(tmp_path, line, text):
    path = tmp_path / "run.log"
    path.write_text(f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n{line}\n")
    with pytest.raises(corner_figures.FigureError, match=text):
        corner_figures.parse_log(path)


@pytest.mark.parametrize("missing, text", [
    ("noise/tt/post.log", "missing log of bench noise at tt"),
    ("sp/ss_cold/run.log", "missing log of bench sp at ss_cold"),
    ("op/tt_temp_85_vdd_1.98", "missing log of bench op at tt temp=85 vdd=1.98"),
    ("noise", "no folder for bench noise"),
])
def test_missing_log_fails(tmp_path, missing, text):
    tree = tmp_path / "spec"
    shutil.copytree(CASES / "spec", tree)
    target = tree / missing
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    with pytest.raises(corner_figures.FigureError, match=text):
        corner_figures.collect(tree, expected())


def test_run_without_report_fails(tmp_path):
    with pytest.raises(corner_figures.FigureError, match="report.json"):
        corner_figures.run_summary(tmp_path)


def test_a_fault_reads_only_its_rows_bench():
    config = corner_figures.read_config(Path("tests/cases/corner_figures/config.toml"))
    benches = corner_figures.fault_benches(config, expected(), "reversed_port")
    assert list(benches) == ["sp"]
    assert benches["sp"][1] == {"tt": "tt", "ss_cold": "ss_cold"}


@pytest.mark.parametrize("name", ["nokit", "no_row"])
def test_an_unknown_fault_or_row_fails(name):
    config = corner_figures.read_config(Path("tests/cases/corner_figures/config.toml"))
    with pytest.raises(corner_figures.FigureError):
        corner_figures.fault_benches(config, expected(), name)
