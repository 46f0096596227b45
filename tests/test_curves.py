import importlib.util
import math
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout.reduce_extraction import drawing_hash  # noqa: E402
from measure.figures import MeasureError  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


curves = load("curves", "runs/curves.py")
plots = load("plots", "doc/plots.py")

CELLS = [
    {"name": "lna_core", "layout": "build/gds/lna_core.gds", "extracted": "build/reduced/lna_core.spice"},
    {"name": "gain_switch", "layout": "build/gds/gain_switch.gds"},
]
COMMAND = "signoff sim signoff/ennead_front.toml sp touchstone --corner tt --samples 0 -j 2 --out runs"
GRID_HZ = 0.1e9 + 20e6 * np.arange(996)

# S11 0.1, S21 sqrt(10), S12 0.01 and S22 0.2, all real: -20, 10, -40 and -13.98 dB
ROW = "0.1 0 3.16227766 0 0.01 0 0.2 0"


def gds(name):
    """A GDS stream of one empty library, named so that two drawings differ."""
    text = name.encode() + b"\0" * (len(name) % 2)
    return (b"\x00\x06\x00\x02\x02\x58" + b"\x00\x1c\x01\x02" + bytes(range(24))
            + (4 + len(text)).to_bytes(2, "big") + b"\x02\x06" + text + b"\x00\x04\x04\x00")


def project(root):
    (root / "build/gds").mkdir(parents=True)
    (root / "build/gds/lna_core.gds").write_bytes(gds("core"))
    (root / "build/gds/gain_switch.gds").write_bytes(gds("switch"))
    return root


def touchstone_text(root, mode="high", corner="tt", grid=GRID_HZ, row=ROW):
    core = drawing_hash(root / "build/gds/lna_core.gds")
    switch = drawing_hash(root / "build/gds/gain_switch.gds")
    lines = [f"! corner {corner}: process tt, vdd 1.8 V, temp 27 C, res typ, cap typ, hbt typ",
             f"! mode {mode}: pin gain at vdd, en at vdd",
             "! lna_core: build/reduced/lna_core.spice, reduced from Magic's extraction",
             f"!   * gds build/gds/lna_core.gds sha256 {core}, dates zeroed",
             "! gain_switch: signoff's own Magic extraction of build/gds/gain_switch.gds, as simulated in cells.spice",
             f"!   * gds build/gds/gain_switch.gds sha256 {switch}, dates zeroed",
             f"! command: {COMMAND}",
             "# Hz S RI R 50"]
    return "\n".join(lines + [f"{freq:.6e} {row}" for freq in grid]) + "\n"


def written(root, text, name="ennead_front_tt_high.s2p"):
    path = root / name
    path.write_text(text, encoding="latin-1")
    return path


# touchstone files

def test_a_labelled_file_of_the_present_drawings_is_read(tmp_path):
    root = project(tmp_path)
    freq, s, command = curves.read_touchstone_file(written(root, touchstone_text(root)), "high", CELLS, root)
    assert len(freq) == 996 and command == COMMAND
    assert s[117, 1, 0] == pytest.approx(math.sqrt(10))


def test_the_record_keeps_every_third_point_with_2_44_ghz_and_the_ends(tmp_path):
    root = project(tmp_path)
    freq, s, _ = curves.read_touchstone_file(written(root, touchstone_text(root)), "high", CELLS, root)
    target = tmp_path / "sparameters.csv"
    figures = curves.write_sparameters(target, freq, s, "# test")
    record = plots.read_curve(target, plots.SPARAMETER_COLUMNS)

    assert figures["rows"] == 333 == len(record["freq_ghz"])
    assert {0.1, 2.44, 19.96, 20.0} <= set(np.round(record["freq_ghz"], 6))
    assert figures["s21_db"] == pytest.approx(10.0, abs=1e-6)
    assert record["s11_db"][0] == pytest.approx(-20.0, abs=1e-4)
    assert record["s21_db"][0] == pytest.approx(10.0, abs=1e-4)
    assert record["s12_db"][0] == pytest.approx(-40.0, abs=1e-4)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="make touchstone"):
        curves.read_touchstone_file(project(tmp_path) / "ennead_front_tt_high.s2p", "high", CELLS, tmp_path)


def test_a_garbled_row_fails(tmp_path):
    root = project(tmp_path)
    text = touchstone_text(root).replace(f"{GRID_HZ[5]:.6e} {ROW}", f"{GRID_HZ[5]:.6e} 0.1 0 3.1x 0 0.01 0 0.2 0")
    with pytest.raises(curves.CurveError, match="non-numeric"):
        curves.read_touchstone_file(written(root, text), "high", CELLS, root)


def test_a_file_of_the_other_mode_or_corner_fails(tmp_path):
    root = project(tmp_path)
    for text in (touchstone_text(root, mode="low"), touchstone_text(root, corner="ss_hot")):
        with pytest.raises(curves.CurveError, match="not tt high"):
            curves.read_touchstone_file(written(root, text), "high", CELLS, root)


def test_a_file_of_another_drawing_fails(tmp_path):
    root = project(tmp_path)
    path = written(root, touchstone_text(root))
    (root / "build/gds/gain_switch.gds").write_bytes(gds("switch, moved"))
    with pytest.raises(curves.CurveError, match="another build/gds/gain_switch.gds"):
        curves.read_touchstone_file(path, "high", CELLS, root)


def test_a_file_of_another_core_netlist_fails(tmp_path):
    root = project(tmp_path)
    text = touchstone_text(root).replace("build/reduced/lna_core.spice,", "build/extracted/lna_core.spice,")
    with pytest.raises(curves.CurveError, match="not simulated from build/reduced"):
        curves.read_touchstone_file(written(root, text), "high", CELLS, root)


def test_a_short_span_fails(tmp_path):
    root = project(tmp_path)
    with pytest.raises(curves.CurveError, match="spans"):
        curves.read_touchstone_file(written(root, touchstone_text(root, grid=GRID_HZ[:-1])), "high", CELLS, root)


# configuration

def test_the_configuration_copies_the_cells_exactly(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / curves.SOURCE_CONFIG, tmp_path / curves.SOURCE_CONFIG)
    cells = curves.write_config(tmp_path)
    written_config = tomllib.loads((tmp_path / curves.CONFIG).read_text())
    source = tomllib.loads((ROOT / curves.SOURCE_CONFIG).read_text())

    assert cells == written_config["cell"] == source["cell"]
    assert written_config["spice"] == source["spice"]
    benches = {bench["name"]: bench["deck"] for bench in written_config["bench"]}
    assert benches["noise_sweep"] == "runs/curves_noise.spice"
    assert benches["noise_sweep_low"] == "runs/curves_noise_low.spice"


def test_a_noise_run_that_was_not_written_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.write_noise_figure(tmp_path, tmp_path / "noise.csv", CELLS, "# test", ROOT)
    assert not (tmp_path / "noise.csv").exists()


# records read by the plots

def record(tmp_path, text):
    path = tmp_path / "curve.csv"
    path.write_text("# test\n" + text, encoding="ascii")
    return path


def test_a_record_is_read_by_column(tmp_path):
    curve = plots.read_curve(record(tmp_path, "freq_ghz,nf_db\n2.3,1.5\n2.4,1.6\n2.5,1.8\n"), plots.NOISE_COLUMNS)
    assert list(curve["nf_db"]) == [1.5, 1.6, 1.8]


@pytest.mark.parametrize("text, message", [
    ("freq_ghz,nf_db\n2.3,1.5\n2.4,1.x\n", "could not convert"),
    ("freq_ghz,nf_db\n2.3,1.5\n2.4\n", "holds 1 values"),
    ("freq_ghz,nf\n2.3,1.5\n2.4,1.6\n", "no column nf_db"),
    ("freq_ghz,nf_db\n2.4,1.5\n2.3,1.6\n", "not strictly increasing"),
    ("freq_ghz,nf_db\n2.3,1.5\n2.4,nan\n", "non-finite"),
    ("freq_ghz,nf_db\n2.3,1.5\n", "fewer than two"),
])
def test_a_garbled_record_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        plots.read_curve(record(tmp_path, text), plots.NOISE_COLUMNS)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.read_curve(tmp_path / "missing.csv", plots.NOISE_COLUMNS)


def test_the_plots_take_both_modes_limits_from_the_configuration():
    rows = plots.configuration(ROOT / plots.CONFIG, ROOT)["rows"]
    assert plots.row_limit(rows, "nf", "max") == 3.5
    assert plots.row_limit(rows, "nf_low", "max") == 8
    assert plots.row_limit(rows, "mu_low", "min") == 1.05
    with pytest.raises(MeasureError, match="no row"):
        plots.row_limit(rows, "nf_off", "max")
