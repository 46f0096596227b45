import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from measure import noise_figure  # noqa: E402
import script_run  # noqa: E402

T0_CELSIUS = 290 - 273.15


def run_script(*args, env=None):
    return script_run.run_script("measure.noise_figure", *args, env=env)


read_figures = script_run.read_figures


assert_fails = script_run.assert_fails


def attenuator_nf_db(loss, temp_celsius):
    return 10 * math.log10(1 + (loss - 1) * (temp_celsius + 273.15) / 290)


def run_deck(deck, temp_celsius, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    text, count = re.subn(r"^\.param temp_c = .*$", f".param temp_c = {temp_celsius}",
                          deck.read_text(), flags=re.MULTILINE)
    assert count == 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(text)

    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "noise_in.txt").is_file(), result.stdout
    return folder


# attenuators simulated in ngspice

@pytest.mark.parametrize("deck, loss", [("attenuator_3db_noise.sp", 2.0),
                                        ("attenuator_6db_noise.sp", 4.0)])
@pytest.mark.parametrize("temp_celsius", [17, 85])
def test_attenuator(deck, loss, temp_celsius, tmp_path):
    folder = run_deck(CASES / deck, temp_celsius, tmp_path)
    result = run_script(env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": str(temp_celsius)})
    nf_db = read_figures(result)["nf_db"]
    assert nf_db == pytest.approx(attenuator_nf_db(loss, temp_celsius), abs=0.02)


def test_attenuator_3db_readings(tmp_path):
    cold = run_deck(CASES / "attenuator_3db_noise.sp", 17, tmp_path / "cold")
    hot = run_deck(CASES / "attenuator_3db_noise.sp", 85, tmp_path / "hot")
    assert noise_figure.noise_figure_db(str(cold / "noise_in.txt"), 17) == pytest.approx(3.01, abs=0.005)
    assert noise_figure.noise_figure_db(str(hot / "noise_in.txt"), 85) == pytest.approx(3.49, abs=0.02)


def test_options_override_environment(tmp_path):
    folder = run_deck(CASES / "attenuator_3db_noise.sp", 85, tmp_path)
    result = run_script("--file", str(folder / "noise_in.txt"), "--temp", "85",
                        env={"SIGNOFF_DIR": str(CASES), "SIGNOFF_TEMP": "-40"})
    assert read_figures(result)["nf_db"] == pytest.approx(attenuator_nf_db(2.0, 85), abs=0.02)


# hand-made spectrum

def test_known_density():
    nf_db = noise_figure.noise_figure_db(str(CASES / "noise_in_3db.txt"), T0_CELSIUS)
    assert nf_db == pytest.approx(10 * math.log10(2), abs=1e-4)


@pytest.mark.parametrize("freq, factor", [(2.40e9, 1.5), (2.44e9, 2.0), (2.48e9, 1.0)])
def test_row_at_frequency(freq, factor):
    nf_db = noise_figure.noise_figure_db(str(CASES / "noise_in_3db.txt"), T0_CELSIUS, freq=freq)
    assert nf_db == pytest.approx(10 * math.log10(factor), abs=1e-4)


def test_noise_factor_formula():
    reference = 4 * 1.380649e-23 * 290 * 50
    assert noise_figure.noise_factor(math.sqrt(2 * reference), T0_CELSIUS) == pytest.approx(2.0)
    hot = reference * (85 + 273.15) / 290
    assert noise_figure.noise_factor(math.sqrt(2 * hot), 85) == pytest.approx(1 + 358.15 / 290)
    assert noise_figure.noise_factor(math.sqrt(4 * reference), T0_CELSIUS, rs=100) == pytest.approx(2.0)


def test_command_line_known_density():
    result = run_script("--file", str(CASES / "noise_in_3db.txt"), "--temp", str(T0_CELSIUS))
    assert read_figures(result) == {"nf_db": pytest.approx(3.0103, abs=1e-4)}


def test_vecnames_header():
    result = run_script("--file", str(CASES / "noise_in_vecnames.txt"), "--temp", str(T0_CELSIUS))
    assert read_figures(result)["nf_db"] == pytest.approx(3.0103, abs=1e-4)


# failures

def test_missing_file(tmp_path):
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"})
    assert_fails(result, "noise_in.txt")


def test_empty_file():
    result = run_script("--file", str(CASES / "noise_in_empty.txt"), "--temp", "27")
    assert_fails(result, "no noise data")


def test_garbled_line():
    result = run_script("--file", str(CASES / "noise_in_garbled.txt"), "--temp", "27")
    assert_fails(result, "noise_in_garbled.txt:2")


def test_nan_value():
    result = run_script("--file", str(CASES / "noise_in_nan.txt"), "--temp", "27")
    assert_fails(result, "not finite")


def test_missing_temperature():
    result = run_script("--file", str(CASES / "noise_in_3db.txt"))
    assert_fails(result, "SIGNOFF_TEMP")


def test_garbled_temperature():
    result = run_script("--file", str(CASES / "noise_in_3db.txt"), env={"SIGNOFF_TEMP": "warm"})
    assert_fails(result, "SIGNOFF_TEMP")


def test_missing_folder():
    result = run_script(env={"SIGNOFF_TEMP": "27"})
    assert_fails(result, "SIGNOFF_DIR")


def test_frequency_not_in_file():
    result = run_script("--file", str(CASES / "noise_in_3db.txt"), "--temp", "27", "--freq", "2.45e9")
    assert_fails(result, "no row at 2.45e+09 Hz")


def test_noise_below_source():
    result = run_script("--file", str(CASES / "noise_in_3db.txt"), "--temp", str(T0_CELSIUS),
                        "--rs", "200")
    assert_fails(result, "below the thermal noise")


def test_function_raises():
    with pytest.raises(noise_figure.MeasureError):
        noise_figure.noise_figure_db(str(CASES / "noise_in_garbled.txt"), 27)


# figure name

def test_name_option():
    result = run_script("--file", str(CASES / "noise_in_3db.txt"), "--temp", str(T0_CELSIUS),
                        "--name", "nf_low_db")
    assert read_figures(result) == {"nf_low_db": pytest.approx(3.0103, abs=1e-4)}


@pytest.mark.parametrize("name", ["nf low", "nf=db", "nf-db", "3db", "", "nf_db\n"])
def test_bad_name(name):
    result = run_script("--file", str(CASES / "noise_in_3db.txt"), "--temp", str(T0_CELSIUS),
                        "--name", name)
    assert_fails(result, "is not a figure name")
