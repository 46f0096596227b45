import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "reduce_fingers.spice"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from layout import reduce_extraction  # noqa: E402
import script_run  # noqa: E402

UNCHANGED = ["X3 ", "X4 ", "X5 ", "X6 ", "X7 ", "X10 ", "X11 ", "X12 ", "X13 ", "X14 ", "Rfloat0 "]


def case_lines():
    return CASE.read_text().splitlines()


def draw(path, width=100):
    layout = db.Layout()
    top = layout.create_cell("reduce_cell")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, width, 50))
    layout.write(str(path))


def reduce(tmp_path, text=None):
    gds = tmp_path / "cell.gds"
    draw(gds)
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(CASE.read_text() if text is None else text)
    output = tmp_path / "reduced" / "cell.spice"
    result = script_run.run_script("layout.reduce_extraction", "reduce_cell", "--netlist", str(netlist),
                                   "--gds", str(gds), "--output", str(output))
    return result, output, gds


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "XCR":
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=") for word in words[1:] if "=" in word)
            found[words[0]] = (nets, parameters)
    return found


def capacitors(lines):
    return [reduce_extraction.number(line.split()[3], "test") for line in lines if line.startswith("C")]


def test_fingers_merged_into_the_schematic_form(tmp_path):
    result, output, _ = reduce(tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(output.read_text().splitlines())
    assert "X1" not in found and "X2" not in found and "X9" not in found

    nets, parameters = found["X0"]
    assert nets == ["a", "g", "b", "vdd", "sg13_hv_pmos"]
    assert parameters == {"w": "30u", "l": "0.4u", "ng": "3", "ad": "7p", "as": "3p",
                          "pd": "32u", "ps": "15u", "pre_layout": "0"}


def test_junctions_follow_their_node_when_the_first_finger_is_reversed(tmp_path):
    _, output, _ = reduce(tmp_path)
    nets, parameters = devices(output.read_text().splitlines())["X8"]
    assert nets == ["vss", "g", "c", "vss", "sg13_hv_nmos"]
    assert parameters == {"w": "8u", "l": "0.45u", "ng": "4", "ad": "1.1p", "as": "0.7p",
                          "pd": "7u", "ps": "3.5u", "pre_layout": "0"}


def test_devices_that_differ_in_one_net_or_size_are_kept_as_written(tmp_path):
    _, output, _ = reduce(tmp_path)
    written = output.read_text().splitlines()
    for name in UNCHANGED:
        original = [line for line in case_lines() if line.startswith(name)]
        assert [line for line in written if line.startswith(name)] == original


def test_capacitors_resistors_and_hbts_untouched(tmp_path):
    _, output, _ = reduce(tmp_path)
    written = output.read_text().splitlines()
    assert capacitors(written) == capacitors(case_lines())
    assert sum(capacitors(written)) == reduce_extraction.number("3.15f", "test")
    kept = [line for line in case_lines() if line.split()[-1] in ("b=0", "nx=10", "1e15") or "cap_cmim" in line]
    assert [line for line in written if line in kept] == kept
    assert len(kept) == 6


def test_stamp_follows_the_first_comment(tmp_path):
    result, output, gds = reduce(tmp_path)
    written = output.read_text().splitlines()
    assert written[0] == "* reduce_cell, extracted by Magic"
    assert written[1].startswith("* reduced by layout/reduce_extraction.py from ")
    assert written[2].startswith(f"* gds {gds} sha256 ") and written[2].endswith(", dates zeroed")
    assert written[3].startswith(".subckt reduce_cell")
    assert "3.15 fF" in result.stdout


def test_no_multiplier_written(tmp_path):
    _, output, _ = reduce(tmp_path)
    assert all(not word.lower().startswith("m=") for word in output.read_text().split())


def test_stale_gds_counted(tmp_path):
    _, output, gds = reduce(tmp_path)
    fresh = tmp_path / "fresh.spice"
    fresh.write_text(output.read_text().replace(str(gds), str(tmp_path / "other.gds")))
    (tmp_path / "other.gds").write_bytes(gds.read_bytes())
    figures = script_run.read_figures(
        script_run.run_script("layout.reduce_extraction", "--check", str(output), str(fresh)))
    assert figures == {"stale_netlists": 0}

    draw(gds, width=120)
    for order in ([output, fresh], [fresh, output]):
        result = script_run.run_script("layout.reduce_extraction", "--check", *map(str, order))
        assert script_run.read_figures(result) == {"stale_netlists": 1}


def test_simulated_netlist_must_hold_the_reduced_subcircuit(tmp_path):
    _, output, _ = reduce(tmp_path)
    reduced = output.read_text().splitlines()
    simulated = tmp_path / "cells.spice"
    simulated.write_text("\n".join(["* reduce_cell, extracted by the project", *reduced[3:]]) + "\n")
    result = script_run.run_script("layout.reduce_extraction", "--check", str(output), "--simulated", str(simulated))
    assert script_run.read_figures(result) == {"stale_netlists": 0}

    simulated.write_text("\n".join(line for line in reduced if not line.startswith("X8 ")) + "\n")
    result = script_run.run_script("layout.reduce_extraction", "--check", str(output), "--simulated", str(simulated))
    script_run.assert_fails(result, "is not the one in")

    simulated.write_text(CASE.read_text())
    result = script_run.run_script("layout.reduce_extraction", "--check", str(output), "--simulated", str(simulated))
    script_run.assert_fails(result, "is not the one in")


def test_dates_of_writing_do_not_count(tmp_path):
    _, output, gds = reduce(tmp_path)
    data = bytearray(gds.read_bytes())
    # bgnlib follows the 6-byte header record, and its first date starts with the year
    assert data[8] == 0x01 and data[9] == 0x02
    data[10:12] = (1999).to_bytes(2, "big")
    gds.write_bytes(bytes(data))
    result = script_run.run_script("layout.reduce_extraction", "--check", str(output))
    assert script_run.read_figures(result) == {"stale_netlists": 0}


def test_garbled_gds_fails(tmp_path):
    _, output, gds = reduce(tmp_path)
    gds.write_bytes(gds.read_bytes()[:-4])
    script_run.assert_fails(script_run.run_script("layout.reduce_extraction", "--check", str(output)),
                            "is not a GDS stream")
    gds.write_bytes(b"drawn once")
    script_run.assert_fails(script_run.run_script("layout.reduce_extraction", "--check", str(output)),
                            "is not a GDS stream")


def test_check_without_hash_line_fails(tmp_path):
    _, output, _ = reduce(tmp_path)
    output.write_text("\n".join(line for line in output.read_text().splitlines() if " sha256 " not in line))
    script_run.assert_fails(script_run.run_script("layout.reduce_extraction", "--check", str(output)),
                            "no '* gds PATH sha256 HASH")


def test_check_of_a_missing_netlist_or_gds_fails(tmp_path):
    _, output, gds = reduce(tmp_path)
    script_run.assert_fails(
        script_run.run_script("layout.reduce_extraction", "--check", str(tmp_path / "absent.spice")), "cannot read")
    gds.unlink()
    script_run.assert_fails(script_run.run_script("layout.reduce_extraction", "--check", str(output)), "cannot read")


@pytest.mark.parametrize("old, new, message", [
    ("w=5u", "w=5o0u", "is not a number"),
    ("l=0.45u pre", "l=0.45uu pre", "is not a number"),
    ("Cw2 g vss 0.25f", "Cw2 g vss", "needs two nets and a value"),
    ("X12 c vss cap_cmim", "X12 cap_cmim", "has no nets or no subcircuit"),
    ("X13 a g b vss npn13g2 nx=10", "X13 a g b vss npn13g2 nx=10 extra", "follows the parameters"),
    ("X4 a g b vss sg13_hv_pmos", "X4 a g b sg13_hv_pmos", "has 3 nets, not 4"),
    ("ng=2 pre_layout=0\nX9", "ng=0 pre_layout=0\nX9", "no whole number of fingers"),
    (".subckt reduce_cell a", "* .subckt reduce_cell a", "device line outside the subcircuit"),
    (".ends reduce_cell", "", "no .ends"),
    (".subckt reduce_cell", ".subckt other_cell", "is not reduce_cell"),
    ("extracted by Magic", "extracted by the project", "does not start as Magic's netlist"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    result, output, _ = reduce(tmp_path, text.replace(old, new, 1))
    script_run.assert_fails(result, message)
    assert not output.exists()


def test_empty_netlist_fails(tmp_path):
    result, _, _ = reduce(tmp_path, "")
    script_run.assert_fails(result, "is empty")


def test_missing_gds_fails_and_removes_the_old_output(tmp_path):
    _, output, gds = reduce(tmp_path)
    assert output.exists()
    gds.unlink()
    result = script_run.run_script("layout.reduce_extraction", "reduce_cell", "--netlist",
                                   str(tmp_path / "extracted.spice"), "--gds", str(gds), "--output", str(output))
    script_run.assert_fails(result, "missing or empty")
    assert not output.exists()


def test_netlist_older_than_gds_fails(tmp_path):
    _, output, gds = reduce(tmp_path)
    netlist = tmp_path / "extracted.spice"
    stamp = gds.stat().st_mtime
    os.utime(netlist, (stamp - 60, stamp - 60))
    result = script_run.run_script("layout.reduce_extraction", "reduce_cell", "--netlist", str(netlist),
                                   "--gds", str(gds), "--output", str(output))
    script_run.assert_fails(result, "earlier drawing")


def test_known_sums_of_the_real_header(tmp_path):
    lines = ["* lna_core, extracted by Magic", ".subckt lna_core vsw enb vcc"]
    lines += [f"X{index} {'vsw' if index % 2 else 'vcc'} enb {'vcc' if index % 2 else 'vsw'} vcc sg13_hv_pmos "
              "ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0" for index in range(600)]
    lines += [".ends lna_core"]
    path = tmp_path / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    written, merged = reduce_extraction.reduce(reduce_extraction.read_netlist(path, "lna_core"))
    assert len(merged) == 1
    assert written[2] == ("X0 vcc enb vsw vcc sg13_hv_pmos w=6000u l=0.4u ng=600 ad=1140p as=1140p "
                          "pd=6228u ps=6228u pre_layout=0")
