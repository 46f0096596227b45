import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from layout import check_rules  # noqa: E402
import script_run  # noqa: E402

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
TRANS = (26, 0)
IND = (27, 0)
NWELL = (31, 0)
EMWIND = (33, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def p_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def tie(x1, y1, x2, y2):
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    return p_plus(x1, y1, x2, y2) + [(CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)), (METAL1, (x1, y1, x2, y2))]


def ring(x1, y1, x2, y2, width=0.5):
    # uncontacted P+ frame, as the npn13G2 draws around itself
    return (p_plus(x1, y1, x2, y1 + width) + p_plus(x1, y2 - width, x2, y2)
            + p_plus(x1, y1, x1 + width, y2) + p_plus(x2 - width, y1, x2, y2))


def npn(x, y, length=0.9, fingers=3, turned=False):
    # TRANS with a row of emitter windows 0.07 um wide
    shapes = [(TRANS, (x - 1, y - 1, x + fingers * 1.85 + 1, y + length + 1))]
    for finger in range(fingers):
        left = x + finger * 1.85
        shapes.append((EMWIND, (left, y, left + 0.07, y + length)))
    if turned:
        shapes = [(layer, (y1, x1, y2, x2)) for layer, (x1, y1, x2, y2) in shapes]
    return shapes


def lines(layer, width, space, run, x=0, y=20):
    return [(layer, (x, y, x + width, y + run)),
            (layer, (x + width + space, y, x + 2 * width + space, y + run))]


# a small N+ area 2 um from its tie, for the metal cases
SUBSTRATE = nplus(0, 0, 1, 1) + tie(2, 0, 3, 1)

# a device away from the other cases, which need an emitter to pass
DEVICE = npn(-60, -60)


def write_gds(path, shapes, cell="lna_core", device=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes + (DEVICE if device else []):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_check(path, *args):
    return script_run.run_script("layout.check_rules", str(path), *args)


def read_result(result, npn=True):
    assert result.returncode == 0, result.stderr
    figures = {}
    violations = []
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            violations.append(line)
    if npn:
        assert list(figures) == ["tie_distance_max_um", "wide_spacing_violations", "emitter_mismatch_count",
                                 "npn_count"]
    else:
        assert list(figures) == ["tie_distance_max_um", "wide_spacing_violations", "npn_count"]
    return figures, violations


def check_case(tmp_path, shapes, device=True):
    return read_result(run_check(write_gds(tmp_path / "case.gds", shapes, device=device)))


# substrate tie distance

def test_tie_too_far(tmp_path):
    # the far edge of the N+ area lies 25 um from the tie
    figures, violations = check_case(tmp_path, nplus(0, 0, 1, 1) + tie(25, 0, 26, 1))
    assert figures["tie_distance_max_um"] == pytest.approx(25.0, abs=0.01)
    assert len(violations) == 1
    assert violations[0].startswith("LU.b Activ: N+ area (0.000, 0.000) to (1.000, 1.000) um")


def test_tie_near(tmp_path):
    figures, violations = check_case(tmp_path, nplus(0, 0, 1, 1) + tie(10, 0, 11, 1))
    assert figures["tie_distance_max_um"] == pytest.approx(10.0, abs=0.01)
    assert violations == []


def test_tie_distance_is_euclidean(tmp_path):
    # corner to corner: 16 sqrt(2), where Manhattan gives 32 and Chebyshev 16
    figures, _ = check_case(tmp_path, nplus(0, 0, 1, 1) + tie(16, 16, 17, 17))
    assert figures["tie_distance_max_um"] == pytest.approx(16 * math.sqrt(2), abs=0.01)


@pytest.mark.parametrize("left, right", [(8, 16), (16, 8)])
def test_worst_of_two_areas(tmp_path, left, right):
    shapes = (nplus(0, 0, 1, 1) + tie(left, 0, left + 1, 1)
              + nplus(100, 0, 101, 1) + tie(100 + right, 0, 101 + right, 1))
    figures, violations = check_case(tmp_path, shapes)
    assert figures["tie_distance_max_um"] == pytest.approx(16.0, abs=0.01)
    assert violations == []


def test_worst_of_two_areas_in_drawing_order(tmp_path):
    far = nplus(100, 0, 101, 1) + tie(116, 0, 117, 1)
    near = nplus(0, 0, 1, 1) + tie(8, 0, 9, 1)
    for order in (far + near, near + far):
        figures, _ = check_case(tmp_path, order)
        assert figures["tie_distance_max_um"] == pytest.approx(16.0, abs=0.01)


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + [(NWELL, (4, -1, 7, 2))] + tie(25, 0, 26, 1)
    figures, _ = check_case(tmp_path, shapes)
    assert figures["tie_distance_max_um"] == pytest.approx(25.0, abs=0.01)


def test_uncontacted_ring_is_no_tie(tmp_path):
    # the ring lies 1 um from the N+ area, the only contacted tie 25 um away
    shapes = nplus(0, 0, 1, 1) + ring(-1.5, -1.5, 2.5, 2.5) + tie(25, 0, 26, 1)
    figures, violations = check_case(tmp_path, shapes)
    assert figures["tie_distance_max_um"] == pytest.approx(25.0, abs=0.01)
    assert len(violations) == 1 and violations[0].startswith("LU.b Activ")


def test_contact_without_metal1_is_no_tie(tmp_path):
    shapes = (nplus(0, 0, 1, 1) + p_plus(3, 0, 4, 1) + [(CONT, (3.42, 0.42, 3.58, 0.58))]
              + tie(12, 0, 13, 1))
    figures, _ = check_case(tmp_path, shapes)
    assert figures["tie_distance_max_um"] == pytest.approx(12.0, abs=0.01)


def test_contacted_ring_is_a_tie(tmp_path):
    shapes = nplus(0, 0, 1, 1) + ring(-1.5, -1.5, 2.5, 2.5) + tie(-1.5, -1.5, -1.0, -1.0) + tie(25, 0, 26, 1)
    figures, _ = check_case(tmp_path, shapes)
    assert figures["tie_distance_max_um"] == pytest.approx(1.5, abs=0.01)


def test_n_plus_in_nwell_is_left_out(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(3, 0, 4, 1) + nplus(50, 0, 51, 1) + [(NWELL, (49, -1, 52, 2))]
    figures, _ = check_case(tmp_path, shapes)
    assert figures["tie_distance_max_um"] == pytest.approx(3.0, abs=0.01)


def test_subcells_are_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    child = layout.create_cell("finger")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    for x in (0, 40):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    for layer, box in tie(10, 0, 11, 1) + DEVICE:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "case.gds"))

    figures, violations = read_result(run_check(tmp_path / "case.gds"))
    assert figures["tie_distance_max_um"] == pytest.approx(30.0, abs=0.01)
    assert len(violations) == 1 and "(40.000, 0.000) to (41.000, 1.000)" in violations[0]


# wide-metal spacing

def test_wide_metal2_too_close(tmp_path):
    # 12 um wide over 15 um passes both 10 um thresholds, and 0.3 < 0.6 um
    figures, violations = check_case(tmp_path, SUBSTRATE + lines(METAL2, 12, 0.3, 15))
    assert figures["wide_spacing_violations"] == 1
    assert violations == ["M2.f Metal2: space 0.300 um under 0.6 um at (12.000, 20.000) to (12.300, 35.000) um"]


def test_wide_metal2_clear(tmp_path):
    figures, violations = check_case(tmp_path, SUBSTRATE + lines(METAL2, 12, 0.7, 15))
    assert figures["wide_spacing_violations"] == 0
    assert violations == []


def test_narrow_metal2_not_counted(tmp_path):
    # 0.22 um is under 0.24 um, but neither line is wider than 0.39 um
    figures, _ = check_case(tmp_path, SUBSTRATE + lines(METAL2, 0.3, 0.22, 15))
    assert figures["wide_spacing_violations"] == 0


def test_width_at_threshold_not_counted(tmp_path):
    figures, _ = check_case(tmp_path, SUBSTRATE + lines(METAL2, 0.39, 0.22, 5))
    assert figures["wide_spacing_violations"] == 0


def test_metal1_run_threshold(tmp_path):
    long_run, violations = check_case(tmp_path, SUBSTRATE + lines(METAL1, 0.4, 0.2, 2))
    assert long_run["wide_spacing_violations"] == 1
    assert violations[0].startswith("M1.e Metal1: space 0.200 um under 0.22 um")

    short_run, _ = check_case(tmp_path, SUBSTRATE + lines(METAL1, 0.4, 0.2, 0.9))
    assert short_run["wide_spacing_violations"] == 0


def test_wide_beside_narrow(tmp_path):
    shapes = SUBSTRATE + [(METAL3, (0, 20, 1, 25)), (METAL3, (1.23, 20, 1.43, 25))]
    figures, violations = check_case(tmp_path, shapes)
    assert figures["wide_spacing_violations"] == 1
    assert violations[0].startswith("M3.e Metal3: space 0.230 um")


def test_both_rules_count(tmp_path):
    # a 0.2 um gap between 12 um lines breaks M4.e and M4.f
    figures, violations = check_case(tmp_path, SUBSTRATE + lines(METAL4, 12, 0.2, 15))
    assert figures["wide_spacing_violations"] == 2
    assert sorted(line.split()[0] for line in violations) == ["M4.e", "M4.f"]


def test_topmetal2(tmp_path):
    long_run, violations = check_case(tmp_path, SUBSTRATE + lines(TOPMETAL2, 6, 4, 60))
    assert long_run["wide_spacing_violations"] == 1
    assert violations[0].startswith("TM2.bR TopMetal2: space 4.000 um under 5 um")

    short_run, _ = check_case(tmp_path, SUBSTRATE + lines(TOPMETAL2, 6, 4, 40))
    assert short_run["wide_spacing_violations"] == 0

    inductor, _ = check_case(tmp_path, SUBSTRATE + lines(TOPMETAL2, 6, 4, 60) + [(IND, (-1, 19, 17, 81))])
    assert inductor["wide_spacing_violations"] == 0


# emitter windows

def test_equal_emitters(tmp_path):
    shapes = SUBSTRATE + npn(0, 40) + npn(10, 40) + npn(20, 40)
    figures, violations = check_case(tmp_path, shapes, device=False)
    assert figures["emitter_mismatch_count"] == 0
    assert violations == []


def test_turned_device_is_equal(tmp_path):
    shapes = SUBSTRATE + npn(0, 40) + npn(10, 40) + npn(40, 20, turned=True)
    figures, _ = check_case(tmp_path, shapes, device=False)
    assert figures["emitter_mismatch_count"] == 0


@pytest.mark.parametrize("odd", [0, 1, 2])
def test_longer_emitter(tmp_path, odd):
    shapes = SUBSTRATE
    for index in range(3):
        shapes = shapes + npn(10 * index, 40, length=1.2 if index == odd else 0.9)
    figures, violations = check_case(tmp_path, shapes, device=False)
    assert figures["emitter_mismatch_count"] == 1
    assert violations == [f"npn13G2 at ({10 * odd - 1:.3f}, 39.000) to ({10 * odd + 6.55:.3f}, 42.200) um: "
                          "emitter window 0.070 x 1.200 um, where the others have 0.070 x 0.900 um"]


@pytest.mark.parametrize("odd", [0, 1])
def test_longer_emitter_of_two(tmp_path, odd):
    shapes = SUBSTRATE + npn(0, 40, length=1.2 if odd == 0 else 0.9) + npn(10, 40, length=1.2 if odd == 1 else 0.9)
    figures, _ = check_case(tmp_path, shapes, device=False)
    assert figures["emitter_mismatch_count"] == 1


def test_no_emitter(tmp_path):
    path = write_gds(tmp_path / "case.gds", SUBSTRATE, device=False)
    assert_fails(run_check(path), "no emitter window")
    assert_fails(run_check(path), "give --no-npn")


def test_device_count(tmp_path):
    shapes = SUBSTRATE + npn(0, 40) + npn(10, 40) + npn(40, 20, turned=True)
    figures, _ = check_case(tmp_path, shapes, device=False)
    assert figures["npn_count"] == 3


# a cell declared to hold no npn13G2

def test_no_npn_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", nplus(0, 0, 1, 1) + tie(12, 0, 13, 1), device=False)
    figures, violations = read_result(run_check(path, "--no-npn"), npn=False)
    assert figures["tie_distance_max_um"] == pytest.approx(12.0, abs=0.01)
    assert figures["npn_count"] == 0
    assert violations == []


def test_no_npn_still_counts_spacing(tmp_path):
    path = write_gds(tmp_path / "case.gds", SUBSTRATE + lines(METAL2, 12, 0.3, 15), device=False)
    figures, _ = read_result(run_check(path, "--no-npn"), npn=False)
    assert figures["wide_spacing_violations"] == 1


def test_no_npn_refuses_an_emitter(tmp_path):
    path = write_gds(tmp_path / "case.gds", SUBSTRATE)
    assert_fails(run_check(path, "--no-npn"), "emitter window (EmWind) at")


def test_no_npn_refuses_a_marker(tmp_path):
    path = write_gds(tmp_path / "case.gds", SUBSTRATE + [(TRANS, (30, 30, 35, 35))], device=False)
    assert_fails(run_check(path, "--no-npn"), "npn marker (TRANS) at")


def test_emitter_outside_trans(tmp_path):
    shapes = SUBSTRATE + npn(0, 40) + [(EMWIND, (30, 40, 30.07, 40.9))]
    path = write_gds(tmp_path / "case.gds", shapes, device=False)
    assert_fails(run_check(path), "emitter window outside TRANS")


# cell choice

def test_named_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, far in (("lna_core", 12), ("other", 30)):
        cell = layout.create_cell(name)
        for layer, box in nplus(0, 0, 1, 1) + tie(far, 0, far + 1, 1) + DEVICE:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "two.gds"))

    assert_fails(run_check(tmp_path / "two.gds"), "2 top cells")
    figures, _ = read_result(run_check(tmp_path / "two.gds", "--cell", "lna_core"))
    assert figures["tie_distance_max_um"] == pytest.approx(12.0, abs=0.01)
    figures, _ = read_result(run_check(tmp_path / "two.gds", "--cell", "other"))
    assert figures["tie_distance_max_um"] == pytest.approx(30.0, abs=0.01)


# failures

assert_fails = script_run.assert_fails


def test_missing_gds(tmp_path):
    assert_fails(run_check(tmp_path / "absent.gds"), "absent.gds: no such file")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_fails(run_check(path), "garbled.gds: not a readable layout")


def test_truncated_gds(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", SUBSTRATE + lines(METAL2, 12, 0.3, 15)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert_fails(run_check(path), "truncated.gds: not a readable layout")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(run_check(path), "empty.gds: not a readable layout")


def test_missing_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", SUBSTRATE, cell="other")
    assert_fails(run_check(path, "--cell", "lna_core"), "no cell 'lna_core'")


def test_no_n_plus_area(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(2, 0, 3, 1) + lines(METAL2, 12, 0.3, 15))
    assert_fails(run_check(path), "no N+ area")


def test_n_plus_only_in_nwell(tmp_path):
    path = write_gds(tmp_path / "case.gds", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1) + [(NWELL, (-1, -1, 2, 2))])
    assert_fails(run_check(path), "no N+ area")


def test_no_tie(tmp_path):
    path = write_gds(tmp_path / "case.gds", nplus(0, 0, 1, 1) + lines(METAL2, 12, 0.3, 15))
    assert_fails(run_check(path), "no contacted substrate tie")


# the kit's layer numbers and rule values

def kit_deck():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


def test_layers_match_kit():
    text = (kit_deck() / "layers_def.drc").read_text()
    kit = {name: (int(layer), int(datatype))
           for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.MULTILINE)}
    assert kit["activ_drw"] == check_rules.ACTIV
    assert kit["cont_drw"] == check_rules.CONT
    assert kit["trans_drw"] == check_rules.TRANS
    assert kit["emwind_drw"] == check_rules.EMWIND
    assert kit["nsd_block"] == check_rules.NSD_BLOCK
    assert kit["psd_drw"] == check_rules.PSD
    assert kit["ind_drw"] == check_rules.IND
    assert kit["nwell_drw"] == check_rules.NWELL
    assert kit["pwell_block"] == check_rules.PWELL_BLOCK
    assert kit["digisub_drw"] == check_rules.DIGISUB
    for name, layer in check_rules.METALS.items():
        assert kit[f"{name.lower()}_drw"] == layer


def test_rules_match_kit():
    kit = json.loads((kit_deck() / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert kit["LU_b"] == check_rules.TIE_DISTANCE_UM
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule, _, space, width, run in check_rules.SPACING_RULES:
        key = keys.get(rule, "Mn_" + rule[-1])
        assert (kit[key], kit[key + "_w"], kit[key + "_cr"]) == (space, width, run), rule
    assert len(check_rules.SPACING_RULES) == 11


# netlist of the circuit simulated

def test_netlist_names_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", SUBSTRATE)
    netlist = tmp_path / "lna_core.spice"
    netlist.write_text("* extracted\n.SUBCKT lna_core rf_in rf_out vcc gnd iref en\n.ends\n")
    figures, _ = read_result(run_check(path, "--netlist", str(netlist)))
    assert figures["tie_distance_max_um"] == pytest.approx(2.0, abs=0.01)

    netlist.write_text("* extracted\n.subckt lna_core_body rf_in rf_out\n.ends\n")
    assert_fails(run_check(path, "--netlist", str(netlist)), "no .subckt lna_core")
    assert_fails(run_check(path, "--netlist", str(tmp_path / "absent.spice")), "cannot read netlist")
