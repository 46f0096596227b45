import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("route_inductance", ROOT / "runs" / "route_inductance.py")
route_inductance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(route_inductance)

ROUTES = """\
.subckt lna_core_routes rf_in emit rf_in_core emit_core
* emit: TopMetal2 184 by 17.8 um
l_emit emit emit_mid 0.005553n
r_emit emit_mid emit_core 0.009488
l_rf_in rf_in rf_in_mid 0.001244n
r_rf_in rf_in_mid rf_in_core 0.002979
.ends lna_core_routes
"""


def values_file(path, rows):
    lines = ["# a comment line", "row,where,value,unit,netlist"]
    lines += [f"{row},{corner},{value},dB,configured" for (row, corner), value in rows.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def every_row(value):
    return {(row, corner): value for row, _ in route_inductance.ROWS for corner in route_inductance.CORNERS}


def test_change_is_after_less_before(tmp_path):
    before = every_row(11.38)
    after = every_row(11.91)
    before[("s11", "ss_hot")], after[("s11", "ss_hot")] = -9.59, -9.67
    lines = route_inductance.table(route_inductance.read_values(values_file(tmp_path / "b.csv", before)),
                                   route_inductance.read_values(values_file(tmp_path / "a.csv", after)))
    s21 = next(line for line in lines if line.startswith("ss_bcs_cold") and "S21" in line)
    assert s21.split()[-3:] == ["11.38", "11.91", "+0.53"]
    s11 = next(line for line in lines if line.startswith("ss_hot") and "S11" in line)
    assert s11.split()[-3:] == ["-9.59", "-9.67", "-0.08"]


def test_a_missing_row_fails(tmp_path):
    before = every_row(1.0)
    after = every_row(1.0)
    del after[("loop", "ff_cold")]
    with pytest.raises(route_inductance.RecordError, match="loop at ff_cold"):
        route_inductance.table(route_inductance.read_values(values_file(tmp_path / "b.csv", before)),
                               route_inductance.read_values(values_file(tmp_path / "a.csv", after)))


@pytest.mark.parametrize("text", ["row,where,value\ns21,tt,abc\n", "row,where,value\ns21,tt,nan\n", "s21 tt 1.0\n"])
def test_a_garbled_table_fails(tmp_path, text):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(route_inductance.RecordError):
        route_inductance.read_values(path)


def test_routes_in_picohenry_and_ohm(tmp_path):
    path = tmp_path / "routes.spice"
    path.write_text(ROUTES)
    routes = route_inductance.read_routes(path)
    assert routes["emit"]["l"] == pytest.approx(5.553)
    assert routes["emit"]["r"] == pytest.approx(0.009488)
    assert routes["rf_in"]["l"] == pytest.approx(1.244)


def test_a_route_without_its_resistor_fails(tmp_path):
    path = tmp_path / "routes.spice"
    path.write_text(ROUTES.replace("r_emit emit_mid emit_core 0.009488\n", ""))
    with pytest.raises(route_inductance.RecordError):
        route_inductance.read_routes(path)
