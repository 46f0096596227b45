import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))
import make_stability_cases  # noqa: E402
from measure import stability  # noqa: E402
import script_run  # noqa: E402

GOOD_CASES = ["attenuator_3db.s2p", "line_2db.s2p", "asymmetric.s2p", "asymmetric_swapped.s2p",
              "asymmetric_ma.s2p", "worst_first.s2p", "worst_last.s2p", "unstable.s2p"]


def run_script(*args, env=None):
    return script_run.run_script("measure.stability", *args, env=env)


def read_figures(result, names=("mu_min", "mu_min_freq_ghz", "mu_low", "k_factor_min")):
    return script_run.read_figures(result, list(names))


assert_fails = script_run.assert_fails


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def mu_by_sweep(s11, s21, s12, s22, points=100000):
    """mu from its definition: 1 over the largest |Gamma_out| over every passive source."""
    gamma = np.exp(2j * np.pi * np.arange(points) / points)
    gamma_out = s22 + s12 * s21 * gamma / (1 - s11 * gamma)
    return 1 / np.max(np.abs(gamma_out))


def factors(name):
    freq, s = stability.read_touchstone(str(CASES / name))
    return (freq,) + stability.stability_factors(s)


# case files

def test_cases_match_generator():
    for name, text in make_stability_cases.cases().items():
        assert (CASES / name).read_text() == text, f"{name} differs from make_stability_cases.py"


@pytest.mark.parametrize("name", GOOD_CASES)
def test_reader_agrees_with_skrf(name):
    freq, s = stability.read_touchstone(str(CASES / name))
    network = skrf.Network(str(CASES / name))
    assert np.allclose(freq, network.f)
    assert np.allclose(s, network.s, atol=1e-8)


# known two-ports

def test_attenuator_3db():
    freq, mu, mu_prime, k_factor = factors("attenuator_3db.s2p")
    assert freq[0] == pytest.approx(0.1e9) and freq[-1] == pytest.approx(20e9)

    # S11 = S22 = 0 and S21 = S12 = 1/sqrt(2): mu = 1/|S21 S12| = 2, K = (1 + 1/4)/1
    assert np.allclose(mu, 2.0, atol=1e-6)
    assert np.allclose(mu_prime, 2.0, atol=1e-6)
    assert np.allclose(k_factor, 1.25, atol=1e-6)

    figures = read_figures(run_script("--file", str(CASES / "attenuator_3db.s2p")))
    assert figures["mu_min"] == pytest.approx(2.0, abs=1e-3)
    assert figures["mu_low"] == pytest.approx(2.0, abs=1e-3)
    assert figures["k_factor_min"] == pytest.approx(1.25, abs=1e-3)


def test_lossy_line():
    freq, mu, mu_prime, k_factor = factors("line_2db.s2p")
    gain = 10 ** (-2 / 20)

    # matched: mu = mu' = 1/|S21|^2, K = (1 + |S21|^4)/(2 |S21|^2), whatever the phase
    assert np.allclose(mu, 1 / gain ** 2, atol=1e-6)
    assert np.allclose(mu_prime, 1 / gain ** 2, atol=1e-6)
    assert np.allclose(k_factor, (1 + gain ** 4) / (2 * gain ** 2), atol=1e-6)
    assert 1 / gain ** 2 == pytest.approx(1.584893, abs=1e-6)

    figures = read_figures(run_script("--file", str(CASES / "line_2db.s2p")))
    assert figures["mu_min"] == pytest.approx(1.584893, abs=1e-5)


def test_asymmetric_ports_exchange():
    s11, s21, s12, s22 = polar(0.5, -60), polar(2.0, 120), polar(0.05, 40), polar(0.2, -30)
    expected_mu = mu_by_sweep(s11, s21, s12, s22)
    expected_mu_prime = mu_by_sweep(s22, s12, s21, s11)
    assert expected_mu == pytest.approx(3.112551, abs=1e-5)
    assert expected_mu_prime == pytest.approx(1.673837, abs=1e-5)

    _, mu, mu_prime, k_factor = factors("asymmetric.s2p")
    assert np.allclose(mu, expected_mu, atol=1e-6)
    assert np.allclose(mu_prime, expected_mu_prime, atol=1e-6)

    _, swapped_mu, swapped_mu_prime, swapped_k = factors("asymmetric_swapped.s2p")
    assert np.allclose(swapped_mu, expected_mu_prime, atol=1e-6)
    assert np.allclose(swapped_mu_prime, expected_mu, atol=1e-6)
    assert np.allclose(swapped_k, k_factor)

    for name in ("asymmetric.s2p", "asymmetric_swapped.s2p", "asymmetric_ma.s2p"):
        figures = read_figures(run_script("--file", str(CASES / name)))
        assert figures["mu_min"] == pytest.approx(expected_mu_prime, abs=1e-5)
        assert figures["k_factor_min"] == pytest.approx(3.684202, abs=1e-5)


def test_magnitude_angle_format():
    _, mu, mu_prime, k_factor = factors("asymmetric.s2p")
    _, ma_mu, ma_mu_prime, ma_k = factors("asymmetric_ma.s2p")
    assert np.allclose(ma_mu, mu) and np.allclose(ma_mu_prime, mu_prime) and np.allclose(ma_k, k_factor)


@pytest.mark.parametrize("name, freq_ghz, mu_low", [("worst_first.s2p", 0.1, 1 / 0.8 ** 2),
                                                    ("worst_last.s2p", 20.0, 1 / 0.5 ** 2)])
def test_worst_frequency_at_either_end(name, freq_ghz, mu_low):
    figures = read_figures(run_script("--file", str(CASES / name)))
    assert figures["mu_min"] == pytest.approx(1 / 0.8 ** 2, abs=1e-5)
    assert figures["mu_min_freq_ghz"] == pytest.approx(freq_ghz, abs=1e-6)
    assert figures["mu_low"] == pytest.approx(mu_low, abs=1e-5)


def test_sub_range():
    result = run_script("--file", str(CASES / "worst_last.s2p"), "--fmin", "1e9", "--fmax", "10e9")
    figures = read_figures(result)

    # last point inside 10.1 GHz is 10.05 GHz, where |S21| = 0.5 + 0.3 * 25/50
    assert figures["mu_min_freq_ghz"] == pytest.approx(10.05, abs=1e-6)
    assert figures["mu_min"] == pytest.approx(1 / 0.65 ** 2, abs=1e-5)


def test_potentially_unstable():
    s11, s21, s12, s22 = polar(0.9, -40), polar(4.0, 100), polar(0.15, 50), polar(0.8, -20)
    expected = min(mu_by_sweep(s11, s21, s12, s22), mu_by_sweep(s22, s12, s21, s11))
    assert expected < 1

    figures = read_figures(run_script("--file", str(CASES / "unstable.s2p")))
    assert figures["mu_min"] == pytest.approx(expected, abs=1e-5)
    assert figures["mu_low"] == pytest.approx(expected, abs=1e-5)


def test_unilateral():
    # S12 = 0: K is infinite, mu = 1/|S22| = 1/0.3 and mu' = 1/|S11| = 1/0.5
    _, mu, mu_prime, k_factor = factors("unilateral.s2p")
    assert np.allclose(mu, 1 / 0.3, atol=1e-6)
    assert np.allclose(mu_prime, 2.0, atol=1e-6)
    assert np.all(np.isinf(k_factor))

    _, swapped_mu, swapped_mu_prime, _ = factors("unilateral_swapped.s2p")
    assert np.allclose(swapped_mu, 2.0, atol=1e-6)
    assert np.allclose(swapped_mu_prime, 1 / 0.3, atol=1e-6)

    for name in ("unilateral.s2p", "unilateral_swapped.s2p"):
        figures = read_figures(run_script("--file", str(CASES / name)), names=("mu_min", "mu_min_freq_ghz", "mu_low"))
        assert figures["mu_min"] == pytest.approx(2.0, abs=1e-5)
        assert figures["mu_low"] == pytest.approx(2.0, abs=1e-5)


def test_unilateral_in_part():
    # unilateral up to 10 GHz (mu' = 2, mu = 5), the asymmetric two-port above
    figures = read_figures(run_script("--file", str(CASES / "unilateral_low.s2p")))
    assert figures["mu_low"] == pytest.approx(2.0, abs=1e-5)
    assert figures["mu_min"] == pytest.approx(1.673837, abs=1e-5)
    assert figures["mu_min_freq_ghz"] == pytest.approx(10.05, abs=1e-6)
    assert figures["k_factor_min"] == pytest.approx(3.684202, abs=1e-5)


# forms that scikit-rf reads and the old reader refused

def test_z_parameters():
    freq, mu, mu_prime, k_factor = factors("z_parameters.s2p")
    assert np.allclose(mu, 2.0, atol=1e-6) and np.allclose(mu_prime, 2.0, atol=1e-6)
    assert np.allclose(k_factor, 1.25, atol=1e-6)


@pytest.mark.parametrize("name", ["touchstone2.s2p", "second_option_line.s2p", "noise_block.s2p",
                                  "degree_sign.s2p"])
def test_same_as_asymmetric(name):
    _, mu, mu_prime, k_factor = factors("asymmetric.s2p")
    freq, other_mu, other_mu_prime, other_k = factors(name)
    assert len(freq) == 51
    assert np.allclose(other_mu, mu) and np.allclose(other_mu_prime, mu_prime) and np.allclose(other_k, k_factor)
    assert np.allclose(other_mu_prime, 1.673837, atol=1e-5)


def test_name_without_extension(tmp_path):
    shutil.copy(CASES / "asymmetric.s2p", tmp_path / "asymmetric.txt")
    assert_fails(run_script("--file", str(tmp_path / "asymmetric.txt")), "neither .s2p nor .ts")


def test_ngspice_attenuator(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    deck = CASES / "attenuator_3db_sp.sp"
    shutil.copy(deck, tmp_path / deck.name)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "stability.s2p").is_file(), result.stdout

    figures = read_figures(run_script(env={"SIGNOFF_DIR": str(tmp_path)}))
    assert figures["mu_min"] == pytest.approx(2.0, abs=1e-3)
    assert figures["mu_low"] == pytest.approx(2.0, abs=1e-3)
    assert figures["k_factor_min"] == pytest.approx(1.25, abs=1e-3)


# failures

def test_missing_file(tmp_path):
    assert_fails(run_script(env={"SIGNOFF_DIR": str(tmp_path)}), "stability.s2p")


def test_missing_folder():
    assert_fails(run_script(), "SIGNOFF_DIR")


@pytest.mark.parametrize("name, text", [
    ("garbled_value.s2p", "garbled_value.s2p:15: non-numeric value"),
    ("truncated_row.s2p", "truncated_row.s2p:25: 8 values"),
    ("nan_value.s2p", "non-finite value"),
    ("reference_75.s2p", "reference impedance 75 ohm"),
    ("narrow_band.s2p", "does not cover 0.1 to 20 GHz"),
    ("one_port.s1p", "1-port file"),
    ("no_option_line.s2p", "no_option_line.s2p:5: data before the '#' option line"),
    ("option_after_data.s2p", "option_after_data.s2p:5: data before the '#' option line"),
    ("option_order.s2p", "illegal format value hz"),
    ("second_sweep.s2p", "second_sweep.s2p:56: frequencies are not strictly increasing"),
    ("repeated_frequency.s2p", "frequencies are not strictly increasing"),
    ("split_row.s2p", "split_row.s2p:17: 5 values"),
    ("offset_rows.s2p", "offset_rows.s2p:13: 8 values"),
])
def test_bad_file(name, text):
    assert_fails(run_script("--file", str(CASES / name)), text)


def test_one_point_in_range():
    result = run_script("--file", str(CASES / "attenuator_3db.s2p"), "--fmin", "0.1e9", "--fmax", "0.1e9")
    assert_fails(result, "1 point(s)")


def test_reversed_range():
    result = run_script("--file", str(CASES / "attenuator_3db.s2p"), "--fmin", "20e9", "--fmax", "0.1e9")
    assert_fails(result, "bad range")


def test_function_raises():
    with pytest.raises(stability.MeasureError):
        stability.measure(str(CASES / "truncated_row.s2p"))
