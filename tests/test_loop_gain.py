import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "loop.spice"

sys.path.insert(0, str(ROOT))
from measure import loop_gain  # noqa: E402
import script_run  # noqa: E402

FIGURES = ["tfd_margin_db", "peak_freq_ghz", "peak_phase_deg"]
DECKS = ["loop_resistive.sp", "loop_positive.sp", "loop_rc.sp", "loop_rl.sp", "loop_tank.sp",
         "loop_reversed.sp"]


def run_script(*args, env=None):
    return script_run.run_script("measure.loop_gain", *args, env=env)


def read_figures(result):
    return script_run.read_figures(result, FIGURES)


assert_fails = script_run.assert_fails


def run_deck(name, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", str(CASES / name)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in (loop_gain.VOLTAGE_FILE, loop_gain.CURRENT_FILE):
        assert (folder / name).is_file(), result.stdout
    return folder


def measured(name, folder):
    run_deck(name, folder)
    return loop_gain.read_return_ratio(str(folder / loop_gain.VOLTAGE_FILE),
                                       str(folder / loop_gain.CURRENT_FILE))


def figures_of(folder):
    return read_figures(run_script(env={"SIGNOFF_DIR": str(folder)}))


def closed_form(freq, load):
    """T = 2 Zl/(Zl + 100) of the inverting driver of gain 2 behind 100 ohm."""
    zl = load(2j * np.pi * freq)
    return 2 * zl / (zl + 100)


def db(value):
    return 20 * np.log10(np.abs(value))


def phase_error(first, second):
    return np.abs(np.angle(first / second, deg=True))


# the test decks carry the bench's own probes and analyses

def method_lines(path):
    lines = [line.strip() for line in path.read_text().splitlines()]
    probes = [line for line in lines if line.startswith(("vprobe", "iprobe"))]
    start = lines.index(".control")
    end = lines.index(".endc")
    return probes, [line for line in lines[start:end + 1] if line]


@pytest.mark.parametrize("name", DECKS)
def test_deck_uses_bench_method(name):
    probes, control = method_lines(BENCH)
    assert len(probes) == 2
    assert method_lines(CASES / name) == (probes, control)


# known loops in ngspice

def test_resistive(tmp_path):
    freq, ratio = measured("loop_resistive.sp", tmp_path)
    assert np.allclose(ratio, 1.5, atol=1e-6)

    figures = figures_of(tmp_path)
    assert figures["tfd_margin_db"] == pytest.approx(-20 * math.log10(1.5), abs=1e-3)
    assert figures["peak_phase_deg"] == pytest.approx(0.0, abs=0.01)


def test_positive_feedback_reads_negative(tmp_path):
    freq, ratio = measured("loop_positive.sp", tmp_path)
    assert np.allclose(ratio, -1.5, atol=1e-6)
    assert abs(figures_of(tmp_path)["peak_phase_deg"]) == pytest.approx(180.0, abs=0.01)


def test_rc_load(tmp_path):
    freq, ratio = measured("loop_rc.sp", tmp_path)
    expected = closed_form(freq, lambda s: 300 / (1 + s * 300 * 1e-12))
    assert np.max(np.abs(db(ratio) - db(expected))) < 0.1
    assert np.max(phase_error(ratio, expected)) < 0.5

    # 3 dB down where w 75 ohm C = 1
    corner = 1 / (2 * np.pi * 75 * 1e-12)
    assert np.interp(corner, freq, db(ratio)) == pytest.approx(db(1.5) - 3.01, abs=0.1)

    figures = figures_of(tmp_path)
    assert figures["tfd_margin_db"] == pytest.approx(-db(expected[0]), abs=0.1)
    assert figures["peak_freq_ghz"] == pytest.approx(0.1)


def test_rl_load_peaks_last(tmp_path):
    freq, ratio = measured("loop_rl.sp", tmp_path)
    expected = closed_form(freq, lambda s: 300 + s * 10e-9)
    assert np.max(np.abs(db(ratio) - db(expected))) < 0.1

    figures = figures_of(tmp_path)
    assert figures["tfd_margin_db"] == pytest.approx(-db(expected[-1]), abs=0.1)
    assert figures["peak_freq_ghz"] == pytest.approx(20.0)


def test_tank_load_peaks_inside(tmp_path):
    freq, ratio = measured("loop_tank.sp", tmp_path)
    expected = closed_form(freq, lambda s: 1 / (1 / 300 + 1 / (s * 5e-9) + s * 3e-12))
    assert np.max(np.abs(db(ratio) - db(expected))) < 0.1

    figures = figures_of(tmp_path)
    peak = int(np.argmax(np.abs(expected)))
    assert figures["tfd_margin_db"] == pytest.approx(-db(expected[peak]), abs=0.1)
    assert figures["peak_freq_ghz"] == pytest.approx(freq[peak] / 1e9, rel=1e-4)
    resonance = 1 / (2 * np.pi * math.sqrt(5e-9 * 3e-12))
    assert figures["peak_freq_ghz"] == pytest.approx(resonance / 1e9, rel=0.03)


def test_reversed_probes_read_low(tmp_path):
    freq, ratio = measured("loop_reversed.sp", tmp_path)
    figures = figures_of(tmp_path)

    # by hand, Tv = 3/7 and Ti = 1/9 with the probes turned round, so T reads -0.375
    assert np.allclose(ratio, -0.375, atol=1e-6)
    assert figures["tfd_margin_db"] > -db(1.5) + 6.0


# formula on its own

def test_formula_by_hand():
    # inverting gain 2, 100 ohm, 300 ohm: v(a) = -0.7, v(b) = 0.3, i(vprobe) = -0.1
    ratio = loop_gain.return_ratio(np.array([-0.7]), np.array([0.3]), np.array([-0.1]))
    assert ratio[0] == pytest.approx(1.5)


def test_files_given_by_option():
    result = run_script("--voltage", str(CASES / "loop_voltage_resistive.txt"),
                        "--current", str(CASES / "loop_current_resistive.txt"))
    figures = read_figures(result)
    assert figures["tfd_margin_db"] == pytest.approx(-20 * math.log10(1.5), abs=1e-4)
    assert figures["peak_freq_ghz"] == pytest.approx(0.1)


# inputs that must fail

def test_missing_folder():
    assert_fails(run_script(), "SIGNOFF_DIR is not set")


def test_missing_voltage_file(tmp_path):
    shutil.copy(CASES / "loop_current_resistive.txt", tmp_path / loop_gain.CURRENT_FILE)
    assert_fails(run_script(env={"SIGNOFF_DIR": str(tmp_path)}), "cannot read")


def test_missing_current_file(tmp_path):
    shutil.copy(CASES / "loop_voltage_resistive.txt", tmp_path / loop_gain.VOLTAGE_FILE)
    assert_fails(run_script(env={"SIGNOFF_DIR": str(tmp_path)}), "cannot read")


@pytest.mark.parametrize("voltage, current, message", [
    ("loop_voltage_empty.txt", "loop_current_resistive.txt", "empty file"),
    ("loop_voltage_garbled.txt", "loop_current_resistive.txt", "not a number"),
    ("loop_voltage_nan.txt", "loop_current_resistive.txt", "not finite"),
    ("loop_voltage_truncated.txt", "loop_current_resistive.txt", "4 values, 5 expected"),
    ("loop_voltage_real.txt", "loop_current_resistive.txt", "complex vector"),
    ("loop_current_resistive.txt", "loop_voltage_resistive.txt", "complex vector"),
    ("loop_voltage_resistive.txt", "loop_current_other_grid.txt", "one frequency grid"),
    ("loop_voltage_no_probe.txt", "loop_current_resistive.txt", "1 V of the series probe"),
    ("loop_voltage_resistive.txt", "loop_current_zero.txt", "undefined"),
    ("loop_voltage_narrow.txt", "loop_current_narrow.txt", "does not cover"),
])
def test_bad_input(voltage, current, message):
    result = run_script("--voltage", str(CASES / voltage), "--current", str(CASES / current))
    assert_fails(result, message)
