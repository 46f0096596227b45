import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("k_sweep", ROOT / "runs" / "k_sweep.py")
k_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(k_sweep)

SP_OUTPUT = """\
sp tt: s11_db=-11.958, s21_db=14.254, s22_db=-2.6693
row s21, met: 14.2544 dB (at least 10) at tt
row s11, met: -11.95832 dB (at most -8) at tt
Not a sign-off. Configured netlists; runs in build/k_sweep/k0.4/out_sp/spec
"""

TRANSFORMER = """\
.subckt tfd_transformer emit fb gnd
.param lprimary=0.58n
.param turns=0.80
.param coupling=0.4
.param lsecondary={lprimary*turns*turns/(coupling*coupling)}
lprimary emit p1 {lprimary}
.ends tfd_transformer
"""


# starting point

def test_start_is_the_hand_worked_first_cut():
    # Ic 12 mA, C 4.7 pF, Q 10, Rsense 12 ohm, Af 0.85, rb 0.5 ohm, k 0.4 (see test_calc)
    l1, n = k_sweep.calculator_start(0.4)
    assert l1 == pytest.approx(0.5858e-9, rel=1e-3)
    assert n == pytest.approx(1.0275, rel=1e-3)


@pytest.mark.parametrize("k", [None, "0.4x", 1.0, 0.0, math.nan])
def test_start_refuses_a_bad_coupling(k):
    with pytest.raises(ValueError):
        k_sweep.calculator_start(k)


# figures printed by signoff sim

def test_figures_are_read_from_the_bench_line():
    figures = k_sweep.parse_figures(SP_OUTPUT, "sp", "tt", ["s11_db", "s21_db"])
    assert figures == {"s11_db": -11.958, "s21_db": 14.254}


@pytest.mark.parametrize("output, text", [
    ("", "no figure line"),
    (SP_OUTPUT.replace("sp tt:", "sp ss_hot:"), "no figure line"),
    (SP_OUTPUT.replace("s21_db=14.254", "s21_db=fourteen"), "not a number"),
    (SP_OUTPUT.replace("s21_db=14.254", "s21_db=nan"), "not finite"),
    (SP_OUTPUT.replace("s11_db=-11.958, ", ""), "s11_db is missing"),
    (SP_OUTPUT.replace("s21_db=14.254", "s21_db 14.254"), "unreadable"),
    (SP_OUTPUT + "sp tt: s11_db=-12, s21_db=14\n", "more than one"),
])
def test_missing_or_garbled_figures_fail(output, text):
    with pytest.raises(k_sweep.SweepError, match=text):
        k_sweep.parse_figures(output, "sp", "tt", ["s11_db", "s21_db"])


# transformer copy

def test_transformer_values_are_set():
    text = k_sweep.set_params(TRANSFORMER, {"lprimary": "7.5e-10", "turns": "0.667", "coupling": "0.5"})
    assert ".param lprimary=7.5e-10\n" in text
    assert ".param turns=0.667\n" in text
    assert ".param coupling=0.5\n" in text
    assert "lsecondary={lprimary*turns*turns/(coupling*coupling)}" in text


def test_the_current_transformer_cell_takes_the_values():
    text = (ROOT / "cells" / "tfd_transformer.spice").read_text()
    k_sweep.set_params(text, {"lprimary": "1n", "turns": "1", "coupling": "0.5"})


@pytest.mark.parametrize("text, found", [
    (TRANSFORMER.replace(".param turns=0.80\n", ""), 0),
    (TRANSFORMER + ".param turns=0.9\n", 2),
])
def test_a_missing_or_repeated_param_fails(text, found):
    with pytest.raises(k_sweep.SweepError, match=f"turns found {found} times"):
        k_sweep.set_params(text, {"lprimary": "1n", "turns": "1", "coupling": "0.5"})


# verdict

def test_a_matched_stable_design_meets():
    loop_gain, checks, verdict = k_sweep.judge({"s11_db": -13.2, "tfd_margin_db": 10.1}, 0.4, 0.667, -8, 6)
    assert loop_gain == pytest.approx(0.2399, rel=1e-3)
    assert checks == {"s11_met": True, "k2_over_n_met": True, "loop_met": True}
    assert verdict == "meets"


@pytest.mark.parametrize("figures, k, n", [
    ({"s11_db": -7.2, "tfd_margin_db": 10.0}, 0.4, 0.667),
    ({"s11_db": -13.0, "tfd_margin_db": 5.8}, 0.4, 0.667),
    ({"s11_db": -13.0, "tfd_margin_db": 10.0}, 0.9, 0.8),
])
def test_a_design_missing_any_limit_is_a_miss(figures, k, n):
    assert k_sweep.judge(figures, k, n, -8, 6)[2] == "miss"


def test_a_failed_figure_is_never_judged():
    loop_gain, checks, verdict = k_sweep.judge({"s11_db": -13.0}, 0.4, 0.667, -8, 6)
    assert checks["loop_met"] is None
    assert verdict == "failed"


def test_limits_come_from_the_lock():
    limits = {"spec": [{"name": "s11", "max": -8}, {"name": "loop", "min": 6}]}
    assert k_sweep.limit(limits, "s11", "max") == -8
    with pytest.raises(k_sweep.SweepError, match="no row nf"):
        k_sweep.limit(limits, "nf", "max")
    with pytest.raises(k_sweep.SweepError, match="has no min"):
        k_sweep.limit(limits, "s11", "min")


def test_cex_is_scaled_in_area():
    text = "* outside b-e capacitance\nxcex base emit cap_cmim w=20u l=20u\n"
    scaled, side = k_sweep.set_cex(text, 4.0)
    assert side == 40.0
    assert "xcex base emit cap_cmim w=40u l=40u\n" in scaled
    assert k_sweep.set_cex(text, 0.25)[1] == 10.0


def test_the_current_input_stage_has_one_square_cex():
    text = (ROOT / "cells" / "input_stage.spice").read_text()
    assert k_sweep.set_cex(text, 1.0)[0] == text


@pytest.mark.parametrize("text", [
    "no capacitor here\n",
    "xcex base emit cap_cmim w=20u l=10u\n",
    "xcex base emit cap_cmim w=20u l=20u\nxcex base emit cap_cmim w=20u l=20u\n",
])
def test_a_missing_odd_or_repeated_cex_fails(text):
    with pytest.raises(k_sweep.SweepError):
        k_sweep.set_cex(text, 2.0)


# decks of one run folder

def include_lines(path):
    return [line.split(None, 1)[1] for line in path.read_text().splitlines() if line.startswith(".include ")]


@pytest.fixture
def source(tmp_path):
    return k_sweep.snapshot(tmp_path / "source")


def test_run_decks_compose_the_wired_top_level(tmp_path, source):
    folder = tmp_path / "k0.4"
    k_sweep.write_run_files(folder, source, 0.6e-9, 0.8, 0.4)
    top = folder / "lna_wired.spice"
    cells = source / "cells"
    expected = {"sp": cells / "lna_top_wired.spice", "noise": cells / "lna_top_wired.spice",
                "loop": cells / "lna_top_loop_wired.spice"}
    for bench, instances in expected.items():
        text = (folder / f"{bench}.spice").read_text()
        assert "$ROOT" not in text
        assert include_lines(folder / f"{bench}.spice") == [str(top), str(source / "benches" / "supplies.spice"),
                                                             str(instances)]
    wired = [str(folder / name) if name == "tfd_transformer.spice" else str(cells / name)
             for name in include_lines(cells / "lna_wired.spice")]
    assert str(cells / "lna_core_wired.spice") in wired and str(folder / "tfd_transformer.spice") in wired
    assert include_lines(top) == wired
    transformer = (folder / "tfd_transformer.spice").read_text()
    assert ".param lprimary=6.000000e-10\n" in transformer
    assert ".param turns=0.800000\n" in transformer
    assert ".param coupling=0.400\n" in transformer


def test_run_decks_with_cex_free_read_the_private_cells(tmp_path, source):
    folder = tmp_path / "k0.9"
    k_sweep.write_run_files(folder, source, 0.6e-9, 0.8, 0.9, cex_scale=4.0)
    private = folder / "source" / "cells"
    assert "w=40u l=40u" in (private / "input_stage.spice").read_text()
    assert include_lines(folder / "loop.spice")[-1] == str(private / "lna_top_loop_wired.spice")
    assert str(private / "lna_core_wired.spice") in include_lines(folder / "lna_wired.spice")


@pytest.mark.parametrize("bench, old, new, text", [
    ("sp", ".include $ROOT/cells/lna.spice\n", "", "'$ROOT/cells/lna.spice' found 0 times"),
    ("noise", ".include $ROOT/cells/lna.spice\n", ".include $ROOT/cells/lna.spice\n" * 2,
     "'$ROOT/cells/lna.spice' found 2 times"),
    ("sp", "$ROOT/cells/lna_top.spice", "$ROOT/cells/lna_top_wired.spice",
     "'$ROOT/cells/lna_top.spice' found 0 times"),
    ("loop", "$ROOT/cells/lna_top_loop.spice", "$ROOT/cells/lna_top.spice",
     "'$ROOT/cells/lna_top_loop.spice' found 0 times"),
    ("loop", ".include $ROOT/benches/supplies.spice\n",
     ".include $ROOT/benches/supplies.spice\n.include $ROOT/cells/tfd_transformer.spice\n",
     "includes tfd_transformer.spice itself"),
])
def test_a_bench_off_the_composed_top_level_fails(tmp_path, source, bench, old, new, text):
    deck = source / "benches" / f"{bench}.spice"
    assert old in deck.read_text()
    deck.write_text(deck.read_text().replace(old, new))
    with pytest.raises(k_sweep.SweepError, match=re.escape(text)):
        k_sweep.write_run_files(tmp_path / "k0.4", source, 0.6e-9, 0.8, 0.4)


@pytest.mark.parametrize("old, new, count", [
    (".include tfd_transformer.spice\n", "", 0),
    (".include tfd_transformer.spice\n", ".include tfd_transformer.spice\n" * 2, 2),
])
def test_the_wired_top_level_swaps_its_transformer_exactly_once(tmp_path, source, old, new, count):
    top = source / "cells" / "lna_wired.spice"
    assert old in top.read_text()
    top.write_text(top.read_text().replace(old, new))
    with pytest.raises(k_sweep.SweepError, match=f"tfd_transformer.spice {count} times"):
        k_sweep.write_run_files(tmp_path / "k0.4", source, 0.6e-9, 0.8, 0.4)


# worst figure over corners

@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_picks_each_figure_by_its_direction(order):
    figures = {"tt": {"s11_db": -12.0, "s21_db": 14.7, "nf_db": 1.5, "tfd_margin_db": 10.0},
               "ss_hot": {"s11_db": -9.6, "s21_db": 12.0, "nf_db": 2.1, "tfd_margin_db": 12.2}}
    result = k_sweep.worst({corner: figures[corner] for corner in order})
    assert result == {"s11_db": -9.6, "s21_db": 12.0, "nf_db": 2.1, "tfd_margin_db": 10.0}


def test_worst_refuses_a_figure_missing_at_one_corner():
    with pytest.raises(k_sweep.SweepError, match="s21_db is missing at ss_hot"):
        k_sweep.worst({"tt": {"s11_db": -12.0, "s21_db": 14.7}, "ss_hot": {"s11_db": -9.6}})


def test_worst_refuses_no_corner():
    with pytest.raises(k_sweep.SweepError):
        k_sweep.worst({})


def test_run_configuration_carries_the_kept_corners():
    text = "\n".join(k_sweep.kept_corners())
    assert 'name = "ss_bcs_cold"' in text and 'res = "bcs"' in text and "temp = -40" in text
