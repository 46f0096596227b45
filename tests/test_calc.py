import math
import subprocess
import sys
from pathlib import Path

import pytest

from calc import tfd

ROOT = Path(__file__).resolve().parents[1]

# worked example of Section 3.3
IC, FT, F0 = 7e-3, 24e9, 2.4e9
TABLE_2 = [
    # k, L1 [nH], L2 [nH], n
    (0.9, 1.74, 1.9, 0.95),
    (0.7, 0.65, 0.47, 0.6),
    (0.5, 0.44, 0.16, 0.3),
]

# lossy case worked by hand: Ic 12 mA, C 4.7 pF, f0 2.44 GHz, Q 10, k 0.4,
# rb 0.5 ohm, re 0, Rsense 12 ohm, Af 0.85, vt 25.852 mV at 300 K
# gm = 12m / 25.852m = 0.4642 S, wT = gm/C = 9.876e10 (fT 15.72 GHz), w0 = 1.5331e10
# y = w0 C Rs = 3.603
# L1 = (50 - 0.5) / (9.876e10 * 0.84 + 1.5331e9) = 49.5 / 8.449e10 = 0.5858 nH
# R1 = w0 L1 / Q = 0.8982 ohm
# D' = 1 - 12.98/23.21 + 3.603/8.4 = 1 - 0.5593 + 0.4289 = 0.8696
# (1 + 0.4642 * 12) * 0.85 = 5.585, n = 0.16 * 5.585 / 0.8696 = 1.0275, k^2/n = 0.1557
# L2 = (1.0275 / 0.4)^2 * 0.5858 = 3.866 nH
# Gm = 0.4642 / 7.206 = 0.06442 S, shot-noise share = 12.98 / 46.42 = 0.2796
# Ic/Gm = 0.1863 V, |w| = |(1 - 0.5437) + j 0.07206 * 51.40| = |0.4563 + j 3.7035| = 3.732
# IIP3 = 0.1863^3 / (2 * 50 * 0.025852 * 3.732) = 6.464e-3 / 9.647 = 6.700e-4 W = -1.74 dBm
# with C all diffusion charge |w| = 1: 6.464e-3 / 2.5852 = 2.500e-3 W = +3.98 dBm
HAND = dict(ic=12e-3, cap=4.7e-12, f0=2.44e9, q=10.0, k=0.4, rb=0.5, rsense=12.0, af=0.85)


@pytest.fixture(scope="module")
def hand():
    return tfd.lossy_match(**HAND)


# lossless relations

def test_thermal_voltage_at_300k():
    assert tfd.thermal_voltage() == pytest.approx(25.852e-3, rel=1e-4)


def test_table_1():
    match = tfd.inductive_match(IC, FT, F0)
    assert match.le * 1e9 == pytest.approx(0.33, abs=0.005)
    assert match.lb * 1e9 == pytest.approx(2.12, abs=0.005)


@pytest.mark.parametrize("k, l1, l2, n", TABLE_2)
def test_table_2(k, l1, l2, n):
    match = tfd.lossless_match(IC, FT, F0, k)

    assert match.e * 1e9 == pytest.approx(0.33, abs=0.005)
    assert match.d == pytest.approx(0.86, abs=0.006)

    # Table 2 prints 0.66 nH at k = 0.7, the equations give 0.650 nH
    assert match.l1 * 1e9 == pytest.approx(l1, abs=0.01)

    assert match.n == pytest.approx(n, rel=0.07)
    assert match.l2 * 1e9 == pytest.approx(l2, rel=0.12)
    assert match.loop_gain == pytest.approx(match.d)
    assert match.stable


@pytest.mark.parametrize("k", [row[0] for row in TABLE_2])
def test_eq7_is_matched(k):
    match = tfd.lossless_match(IC, FT, F0, k)
    z = tfd.lossless_input_impedance(match.l1, k, match.n, IC, FT, F0)
    assert z.real == pytest.approx(50.0, rel=1e-9)
    assert abs(z.imag) < 1e-9


def test_eq7_reversed_secondary():
    match = tfd.lossless_match(IC, FT, F0, 0.7)
    z = tfd.lossless_input_impedance(match.l1, 0.7, match.n, IC, FT, F0, polarity=-1)
    gm = tfd.transconductance(IC)
    assert z.imag == pytest.approx(-2.0 * (FT / F0) * match.d / gm, rel=1e-9)


def test_secondary_inductance():
    assert tfd.secondary_inductance(1e-9, 0.5, 0.25) == pytest.approx(0.25e-9)


# lossy relations

def test_hand_case(hand):
    assert hand.gm == pytest.approx(0.4642, rel=1e-3)
    assert hand.ft == pytest.approx(15.72e9, rel=1e-3)
    assert hand.y == pytest.approx(3.603, rel=1e-3)
    assert hand.a == pytest.approx(9.876e10 / 1.5331e10, rel=1e-3)
    assert hand.l1 == pytest.approx(0.5858e-9, rel=1e-3)
    assert hand.r1 == pytest.approx(0.8982, rel=1e-3)
    assert hand.d_needed == pytest.approx(0.8696, rel=1e-3)
    assert hand.feedback_factor == pytest.approx(5.585, rel=1e-3)
    assert hand.n == pytest.approx(1.0275, rel=1e-3)
    assert hand.loop_gain == pytest.approx(0.1557, rel=1e-3)
    assert hand.l2 == pytest.approx(3.866e-9, rel=1e-3)
    assert hand.gm_match == pytest.approx(0.06442, rel=1e-3)
    assert hand.shot_noise_share == pytest.approx(0.2796, rel=1e-3)
    assert hand.junction_weight == pytest.approx(3.732, rel=1e-3)
    assert hand.iip3_dbm == pytest.approx(-1.74, abs=0.01)
    assert hand.stable


def test_hand_case_all_diffusion():
    match = tfd.lossy_match(**HAND, cap_diffusion=HAND["cap"])
    assert match.junction_weight == pytest.approx(1.0)
    assert match.iip3_dbm == pytest.approx(3.98, abs=0.01)


def test_hand_case_is_matched(hand):
    z = hand.input_impedance()
    assert z.real == pytest.approx(50.0, rel=1e-9)
    assert abs(z.imag) < 0.1
    assert hand.feedback_given == pytest.approx(hand.d_needed)


def test_reversed_secondary_loses_match(hand):
    shift = 2.0 * hand.feedback_given / (hand.omega_0 * hand.cap)
    z = hand.input_impedance(polarity=-1)
    assert z.imag == pytest.approx(hand.input_impedance().imag - shift)
    assert z.imag < -20.0


def test_shot_noise_share_is_pinned(hand):
    pinned = (1.0 - hand.d_needed + hand.y / ((1.0 - hand.k ** 2) * hand.q)) / 2.0
    assert hand.shot_noise_share == pytest.approx(pinned)


def test_lossy_reduces_to_paper():
    for k, *_ in TABLE_2:
        paper = tfd.lossless_match(IC, FT, F0, k)
        lossy = tfd.lossy_match(IC, k, q=1e15, rsense=0.0, af=1.0, f0=F0, ft=FT)
        assert lossy.l1 == pytest.approx(paper.l1, rel=1e-9)
        assert lossy.n == pytest.approx(paper.n, rel=1e-9)
        assert lossy.d_needed == pytest.approx(paper.d, rel=1e-9)


def test_ft_and_cap_agree():
    by_cap = tfd.lossy_match(**HAND)
    by_ft = tfd.lossy_match(**{**HAND, "cap": None}, ft=by_cap.ft)
    assert by_ft.cap == pytest.approx(HAND["cap"])
    assert by_ft.n == pytest.approx(by_cap.n)


def test_high_k_breaks_loop_gain_limit(hand):
    match = tfd.lossy_match(**{**HAND, "k": 0.7})
    assert match.d_needed > 1.0
    assert not match.stable


def test_iip3_rises_as_cube_of_ic_over_gm():
    low = tfd.iip3_dbm(6e-3, 0.05)
    high = tfd.iip3_dbm(12e-3, 0.05)
    assert high - low == pytest.approx(30.0 * math.log10(2.0))


# invalid inputs

@pytest.mark.parametrize("k", [0.0, 1.0, -0.3, 1.2, float("nan")])
def test_bad_coupling(k):
    with pytest.raises(ValueError, match="k"):
        tfd.lossy_match(**{**HAND, "k": k})
    with pytest.raises(ValueError, match="k"):
        tfd.lossless_match(IC, FT, F0, k)


@pytest.mark.parametrize("q", [0.0, -10.0])
def test_bad_q(q):
    with pytest.raises(ValueError, match="Q must be above zero"):
        tfd.lossy_match(**{**HAND, "q": q})


def test_negative_inductance():
    with pytest.raises(ValueError, match="L1 must be above zero"):
        tfd.lossless_input_impedance(-0.65e-9, 0.7, 0.57, IC, FT, F0)
    with pytest.raises(ValueError, match="L1 must be above zero"):
        tfd.secondary_inductance(-1e-9, 0.5, 0.3)


def test_missing_inputs():
    with pytest.raises(ValueError, match="exactly one of ft and cap"):
        tfd.lossy_match(**{**HAND, "cap": None})
    with pytest.raises(ValueError, match="exactly one of ft and cap"):
        tfd.lossy_match(**HAND, ft=16e9)
    with pytest.raises(ValueError, match="ic is missing"):
        tfd.lossy_match(**{**HAND, "ic": None})


def test_losses_above_source():
    with pytest.raises(ValueError, match="no real part"):
        tfd.lossy_match(**{**HAND, "rb": 60.0})


# parts of D' at k = 0.9 with the hand case's device, by hand:
# loss term = 3.603 / ((1 - 0.81) * 10) = 1.896, device term 0.5593, D' = 2.337
# |LG| = sqrt((2.337^2 + 3.603^2) / (1 + 3.603^2)) = sqrt(18.44 / 13.98) = 1.149
# Q at D' = 1: 23.21 / (0.19 * 3.603) = 33.9; y at D' = 1: 23.21 / (0.19 * 10) = 12.22
def test_feedback_terms_at_high_coupling():
    match = tfd.lossy_match(**{**HAND, "k": 0.9})
    assert match.loss_term == pytest.approx(1.896, rel=2e-3)
    assert match.device_term == pytest.approx(0.5593, rel=2e-3)
    assert match.d_needed == pytest.approx(1.0 - match.device_term + match.loss_term, rel=1e-12)
    assert match.d_needed == pytest.approx(2.337, rel=2e-3)
    assert match.loop_gain_at_match == pytest.approx(1.149, rel=2e-3)
    assert match.q_for_unit_feedback == pytest.approx(33.9, rel=3e-3)
    assert match.y_for_unit_feedback == pytest.approx(12.22, rel=2e-3)


def test_feedback_terms_hold_their_definitions(hand):
    assert hand.loss_term == pytest.approx(0.4289, rel=2e-3)
    assert hand.loop_gain_at_match < 1.0
    at_q = tfd.lossy_match(**{**HAND, "q": hand.q_for_unit_feedback})
    assert at_q.d_needed == pytest.approx(1.0, rel=1e-9)
    at_y = tfd.lossy_match(**{**HAND, "cap": HAND["cap"] * hand.y_for_unit_feedback / hand.y})
    assert at_y.d_needed == pytest.approx(1.0, rel=1e-9)
    assert at_y.loop_gain_at_match == pytest.approx(1.0, rel=1e-9)


def test_loss_term_grows_with_coupling():
    terms = [tfd.lossy_match(**{**HAND, "k": k}).loss_term for k in (0.4, 0.7, 0.9)]
    assert terms[0] < terms[1] < terms[2]
    assert terms[2] / terms[1] == pytest.approx((1 - 0.49) / (1 - 0.81), rel=1e-9)


# command line

def test_first_cut_command(capsys):
    assert tfd.main(["first-cut"]) == 0
    out = capsys.readouterr().out
    assert "L1" in out and "k^2/n" in out and "IIP3" in out
    assert "0.586" in out and "3.866" in out


def test_example_command(capsys):
    assert tfd.main(["example"]) == 0
    out = capsys.readouterr().out
    assert "2.118" in out and "0.650" in out and "0.865" in out


def test_sweep_command(capsys):
    assert tfd.main(["sweep", "--k", "0.3", "0.4", "0.7"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 5
    assert "D'=1" in lines[0]
    assert lines[-1].endswith("violated")
    assert "1.011" in lines[-1] and "0.706" in lines[-1]


@pytest.mark.parametrize("argv, message", [
    ([], "required"),
    (["first-cut", "--k"], "expected one argument"),
    (["first-cut", "--k", "1.5"], "between 0 and 1"),
    (["first-cut", "--q", "0"], "above zero"),
    (["first-cut", "--ic", "twelve"], "not a number"),
    (["first-cut", "--af", "inf"], "finite"),
    (["first-cut", "--ft", "16", "--cap", "4.7"], "not allowed with"),
    (["first-cut", "--rb", "60"], "no real part"),
    (["first-cut", "--bogus", "1"], "unrecognized"),
    (["sweep"], "required"),
    (["sweep", "--k", "0.4", "x"], "not a number"),
])
def test_bad_arguments(argv, message, capsys):
    with pytest.raises(SystemExit) as stop:
        tfd.main(argv)
    assert stop.value.code != 0
    assert message in capsys.readouterr().err


def test_module_entry_point():
    run = subprocess.run([sys.executable, "-m", "calc.tfd", "first-cut", "--k", "2"],
                         cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert run.returncode != 0
    assert "between 0 and 1" in run.stderr
