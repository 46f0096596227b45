import json
import sys
from io import StringIO
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import tables  # noqa: E402
from runs import drawn_figures  # noqa: E402
from runs.corner_figures import FigureError  # noqa: E402

ROWS = [
    {"name": "s21", "min": 10},
    {"name": "s11", "max": -8},
    {"name": "vce", "max": 1.4},
    {"name": "p1db", "min": -18, "corners": ["tt"], "stretch": True},
]


def write(path, text):
    path.write_text(text, encoding="ascii")
    return path


def test_worst_picks_the_least_or_the_most_in_either_order():
    assert tables.worst([11.2, 10.9], least=True) == 10.9
    assert tables.worst([10.9, 11.2], least=True) == 10.9
    assert tables.worst([-10.3, -10.9], least=False) == -10.3
    assert tables.worst([-10.9, -10.3], least=False) == -10.3
    with pytest.raises(FigureError):
        tables.worst([], least=True)


def test_limit_text_from_the_rows():
    assert tables.limit_text(ROWS, "s21") == "at least 10"
    assert tables.limit_text(ROWS, "s11") == "at most -8"
    assert tables.limit_text(ROWS, "p1db") == "at least -18 at tt, stretch"
    assert tables.limit_text(ROWS, None) == "none"
    with pytest.raises(FigureError, match="no row"):
        tables.limit_text(ROWS, "nf")


def test_corner_table_reads_each_corner_and_the_stress_point():
    figures = {("sp.s21_db", "tt"): 13.85, ("sp.s21_db", "ss"): 11.19,
               ("op.vce_max_v", "tt temp=85 vdd=1.98"): 1.268, ("op.vce_max_v", "tt"): 0.9}
    entries = [("S21", "sp.s21_db", "s21", 2, "extracted layout"),
               ("VCE", "op.vce_max_v", "vce", 3, "extracted layout", True)]
    lines = tables.corner_table(entries, figures, ["tt", "ss"], ROWS)
    text = "\n".join(lines)
    assert "     - 13.85\n     - 11.19" in text
    # the stress point, not the corner's own figure, and a dash where it was not run
    assert "     - 1.268\n     - \\-" in text
    scaled = "\n".join(tables.corner_table([("P", "op.vce_max_v", "vce", 1, "x", True, 1e3)], figures, ["tt"], ROWS))
    assert "     - at most 1400\n     - 1,268.0" in scaled
    with pytest.raises(FigureError, match="no corner"):
        tables.corner_table([("NF", "noise.nf_db", None, 2, "x")], figures, ["tt"], ROWS)


def test_mismatch_table_gives_range_and_worst(monkeypatch):
    monkeypatch.setattr(tables, "MISMATCH", [("S21", ("s21_mm", "s21_mm_slow"), 2, True),
                                             ("S11", (None, "s11_mm_slow"), 2, False)])
    rows = [{"name": "s21_mm", "min": 10}, {"name": "s21_mm_slow", "min": 10, "corners": ["ss_bcs_cold"]},
            {"name": "s11_mm_slow", "max": -8, "corners": ["ss_bcs_cold"]}]
    samples = {("s21_mm", "tt"): [13.6, 14.0], ("s21_mm_slow", "ss_bcs_cold"): [11.4, 10.94],
               ("s11_mm_slow", "ss_bcs_cold"): [-10.9, -10.27]}
    text = "\n".join(tables.mismatch_table(samples, rows))
    assert "     - at least 10\n     - 13.60 to 14.00\n     - 13.60\n     - 10.94 to 11.40\n     - 10.94" in text
    assert "     - at most -8\n     - \\-\n     - \\-\n     - -10.90 to -10.27\n     - -10.27" in text
    del samples[("s11_mm_slow", "ss_bcs_cold")]
    with pytest.raises(FigureError, match="no samples"):
        tables.mismatch_table(samples, rows)


def test_records_are_read_and_garbled_ones_refused(tmp_path):
    good = write(tmp_path / "figures.csv", "# comment\nbench,figure,corner,value\nsp,s21_db,tt,1.385e+01\n")
    assert tables.read_corner_figures(good) == {("sp.s21_db", "tt"): 13.85}
    garbled = write(tmp_path / "garbled.csv", "bench,figure,corner,value\nsp,s21_db,tt,high\n")
    with pytest.raises(FigureError, match="not a number"):
        tables.read_corner_figures(garbled)
    twice = write(tmp_path / "twice.csv", "bench,figure,corner,value\nsp,s21_db,tt,1\nsp,s21_db,tt,2\n"
                  "sp,s11_db,tt,-11\n")
    figures = tables.read_corner_figures(twice)
    assert figures.get(("sp.s11_db", "tt")) == -11
    with pytest.raises(FigureError, match="more than once"):
        figures.get(("sp.s21_db", "tt"))
    wrong = write(tmp_path / "wrong.csv", "row,where,value\ns21,tt,1\n")
    with pytest.raises(FigureError, match="header"):
        tables.read_corner_figures(wrong)
    with pytest.raises(FigureError, match="cannot read"):
        tables.read_corner_figures(tmp_path / "missing.csv")

    values = write(tmp_path / "values.csv", "row,where,value,unit\ns21,tt,13.8,dB\n"
                   "s21_mm,tt sample 1,13.7,dB\ns21_mm,tt sample 2,nan,dB\n")
    with pytest.raises(FigureError, match="not finite"):
        tables.read_samples(values)


def report(folder, cell, verdict, figures):
    (folder / cell).mkdir(parents=True)
    (folder / cell / "report.json").write_text(json.dumps({"verdict": verdict, "not_run": [], "figures": figures}))


def test_drawn_figures_copies_each_report(tmp_path):
    report(tmp_path, "lna_core", "OPEN", {"lna_core.area_um2": 142824.06, "spec.s21": 13.04})
    report(tmp_path, "lna_macro", "PASS", {"lna_macro.area_um2": 255694.1})
    out = StringIO()
    assert drawn_figures.main(["lna_core", "lna_macro"], run_dir=tmp_path, out=out) == 0
    lines = out.getvalue().splitlines()
    assert lines[1] == "cell,figure,value"
    assert lines[2:] == ["lna_core,verdict,OPEN", "lna_core,lna_core.area_um2,142824", "lna_core,spec.s21,13.04",
                         "lna_macro,verdict,PASS", "lna_macro,lna_macro.area_um2,255694"]


@pytest.mark.parametrize("verdict, figures, message", [
    ("PARTIAL", {"lna_core.area_um2": 1.0}, "not a whole run"),
    ("PASS", {"spec.s21": 13.0}, "no lna_core.area_um2"),
    ("PASS", {"lna_core.area_um2": "wide"}, "figure lna_core.area_um2"),
])
def test_drawn_figures_refuses_a_partial_or_garbled_report(tmp_path, verdict, figures, message, capsys):
    report(tmp_path, "lna_core", verdict, figures)
    assert drawn_figures.main(["lna_core"], run_dir=tmp_path, out=StringIO()) == 1
    assert message in capsys.readouterr().err


def test_drawn_figures_refuses_a_missing_report(tmp_path, capsys):
    assert drawn_figures.main(["lna_core"], run_dir=tmp_path, out=StringIO()) == 1
    assert "cannot read" in capsys.readouterr().err
