import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "wire_loads_core.spice"

sys.path.insert(0, str(ROOT))
from layout import wire_loads  # noqa: E402
from layout.wire_loads import WireLoadError  # noqa: E402


def loads(path=CASE):
    return wire_loads.wire_loads(wire_loads.read_capacitors(path))


def test_known_loads():
    grounded, coupled = loads()
    assert grounded["base"] == pytest.approx(100e-15)
    assert grounded["emit"] == pytest.approx(50e-15)
    assert grounded["vsw"] == pytest.approx(200e-15)
    assert coupled == {("base", "emit"): pytest.approx(50e-15)}


def test_coupling_to_an_unloaded_net_goes_to_ground():
    grounded, _ = loads()
    assert grounded["sense"] == pytest.approx(20.5e-15)


def test_small_coupling_is_lumped_on_both_nets():
    grounded, coupled = loads()
    assert ("sense", "tank") not in coupled and ("tank", "sense") not in coupled
    assert grounded["tank"] == pytest.approx(10.5e-15)


def test_pair_order_does_not_matter():
    capacitors = [("emit", "base", 3e-15), ("base", "emit", 2e-15)] + [
        (net, "gnd", 1e-15) for net in wire_loads.NETS]
    _, coupled = wire_loads.wire_loads(capacitors)
    assert coupled == {("base", "emit"): pytest.approx(5e-15)}


def test_written_subcircuit(tmp_path):
    output = tmp_path / "wires.spice"
    assert wire_loads.main(["--netlist", str(CASE), "--output", str(output)]) == 0
    text = output.read_text()
    assert "cw_base base gnd 100.00f" in text
    assert "cw_base_emit base emit 50.00f" in text
    assert ".subckt lna_core_wires rf_in rf_out base emit sense vcas tank vsw fb iref gnd" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(WireLoadError, match="cannot read"):
        wire_loads.read_capacitors(tmp_path / "absent.spice")


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("Cw6 rf_in gnd 10f", "Cw6 rf_in gnd 1o0f"))
    with pytest.raises(WireLoadError, match="is not a number"):
        wire_loads.read_capacitors(garbled)


def test_missing_subcircuit_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(CASE.read_text().replace("lna_core", "nokit_core"))
    with pytest.raises(WireLoadError, match="no complete subcircuit"):
        wire_loads.read_capacitors(other)


def test_unloaded_net_fails(tmp_path):
    partial = tmp_path / "partial.spice"
    partial.write_text(CASE.read_text().replace("Cw12 iref gnd 10f\n", ""))
    with pytest.raises(WireLoadError, match="no capacitance on iref"):
        loads(partial)
