import importlib.util
import math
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
