import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "lna_model.sv", ROOT / "model" / "lna_model_tb.sv"]

FIGURES = ["gain_db", "gain_large_db", "iip3_dbm", "nf_db", "gain_low_db", "iip3_low_dbm", "nf_low_db"]
PASS_LINE = "lna_model_tb: PASS"
FAIL_PREFIX = "lna_model_tb: FAIL"

# levels the testbench drives, relative to the cubic's intercept amplitude
TWO_TONE_DB = -30.0
SMALL_TONE_DB = -40.0

LOW_GAIN = "a1_low = 0.5274\na2_low = 0\na3_low = -0.008045\nnf_low_db = 5.196\n"


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog is not on PATH")

    # a compiled testbench only runs on the vvp of the same release
    vvp = Path(iverilog).with_name("vvp")
    if not vvp.is_file():
        pytest.fail(f"no vvp beside {iverilog}")

    compiled = tmp_path_factory.mktemp("model") / "lna_model_tb.vvp"
    result = subprocess.run([iverilog, "-g2012", "-o", str(compiled), *map(str, SOURCES)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return vvp, compiled


def run(testbench, *args):
    vvp, compiled = testbench
    return subprocess.run([str(vvp), "-n", str(compiled), *args],
                          capture_output=True, text=True, timeout=60)


def compile_model(testbench, folder, model):
    """The testbench compiled against another model source."""
    vvp, _ = testbench
    source = folder / "lna_model.sv"
    source.write_text(model)
    compiled = folder / "lna_model_tb.vvp"
    result = subprocess.run([str(vvp.with_name("iverilog")), "-g2012", "-o", str(compiled), str(source),
                             str(SOURCES[1])], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return vvp, compiled


@pytest.fixture(scope="module")
def run_case(testbench):
    results = {}

    def run_once(name):
        if name not in results:
            results[name] = run(testbench, f"+params={CASES / name}")
        return results[name]

    return run_once


def read_figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == PASS_LINE
    figures = {}
    for line in lines[:-1]:
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert list(figures) == FIGURES
    return figures


def assert_fails(result, text):
    assert result.returncode != 0
    failures = [line for line in result.stdout.splitlines() if line.startswith(FAIL_PREFIX)]
    assert failures, result.stdout + result.stderr
    assert any(text in line for line in failures), failures
    assert PASS_LINE not in result.stdout


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def intercept_amplitude(a1, a3):
    return math.sqrt(4 / 3 * abs(a1 / a3))


def exact_gain_db(a1, a3, amplitude):
    return 20 * math.log10(abs(a1 + 0.75 * a3 * amplitude ** 2))


def exact_iip3_dbm(a1, a3, amplitude):
    # two equal tones through the cubic
    fundamental = abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3)
    product = 0.75 * abs(a3) * amplitude ** 3
    return dbm(amplitude) + 10 * math.log10(fundamental / product)


# passing sets, with the answers of the cubic

@pytest.mark.parametrize("name, a1, a3, nf_db", [
    ("model_typical.params", 4.987, -188.3, 1.54),
    ("model_low_gain.params", 3.6, -95.0, 2.2),
])
def test_known_answers(run_case, name, a1, a3, nf_db):
    figures = read_figures(run_case(name))
    intercept = intercept_amplitude(a1, a3)

    assert figures["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(dbm(intercept), abs=0.2)

    small = intercept * 10 ** (SMALL_TONE_DB / 20)
    two_tone = intercept * 10 ** (TWO_TONE_DB / 20)
    assert figures["gain_db"] == pytest.approx(exact_gain_db(a1, a3, small), abs=0.001)
    assert figures["iip3_dbm"] == pytest.approx(exact_iip3_dbm(a1, a3, two_tone), abs=0.001)
    assert figures["gain_large_db"] == pytest.approx(20 * math.log10(a1) - 1, abs=0.001)
    assert figures["nf_db"] == pytest.approx(nf_db, abs=0.05)


# the second set expands in low gain and has an a2, which leaves the tones' bins alone
@pytest.mark.parametrize("name, a1, a3, nf_db", [
    ("model_typical.params", 0.5274, -0.008045, 5.196),
    ("model_low_gain.params", 0.35, 0.0125, 9.1),
])
def test_known_answers_low_gain(run_case, name, a1, a3, nf_db):
    figures = read_figures(run_case(name))
    intercept = intercept_amplitude(a1, a3)

    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(a1), abs=0.05)
    assert figures["iip3_low_dbm"] == pytest.approx(dbm(intercept), abs=0.2)

    small = intercept * 10 ** (SMALL_TONE_DB / 20)
    two_tone = intercept * 10 ** (TWO_TONE_DB / 20)
    assert figures["gain_low_db"] == pytest.approx(exact_gain_db(a1, a3, small), abs=0.001)
    assert figures["iip3_low_dbm"] == pytest.approx(exact_iip3_dbm(a1, a3, two_tone), abs=0.001)
    assert figures["nf_low_db"] == pytest.approx(nf_db, abs=0.05)


def test_high_gain_unchanged_by_low_gain(testbench, run_case, tmp_path):
    params = tmp_path / "other_low.params"
    high = (CASES / "model_typical.params").read_text().split("a1_low")[0]
    params.write_text(high + "a1_low = 0.2\na2_low = 0.01\na3_low = 0.004\nnf_low_db = 11.0\n")
    figures = read_figures(run(testbench, f"+params={params}"))
    typical = read_figures(run_case("model_typical.params"))
    for name in ["gain_db", "gain_large_db", "iip3_dbm", "nf_db"]:
        assert figures[name] == typical[name]
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(0.2), abs=0.05)


def test_repeatable(testbench, run_case):
    again = run(testbench, f"+params={CASES / 'model_typical.params'}")
    assert again.stdout == run_case("model_typical.params").stdout


def test_noiseless(testbench, tmp_path):
    params = tmp_path / "noiseless.params"
    params.write_text("a1 = 4.987\na2 = 0.52\na3 = -188.3\nnf_db = 0\n"
                      "a1_low = 0.5274\na2_low = 0\na3_low = -0.008045\nnf_low_db = 0\n")
    figures = read_figures(run(testbench, f"+params={params}"))
    assert figures["nf_db"] == 0.0
    assert figures["nf_low_db"] == 0.0


# failing sets

@pytest.mark.parametrize("name, text", [
    ("model_a3_positive.params", "is not below gain_db"),
    ("model_missing_a3.params", "has no a3"),
    ("model_garbled_a1.params", "a1 is not a number: '4.98.7'"),
    ("model_unknown_name.params", "unknown parameter 'a4'"),
    ("model_repeated_a2.params", "a2 given again"),
    ("model_infinite_a3.params", "a3 is not finite"),
    ("model_nan_nf.params", "nf_db is not a number: 'nan'"),
    ("model_a1_negative.params", "a1 = -4.987, must be above 0"),
    ("model_comments_only.params", "has no nf_db"),
    ("model_no_equals.params", "line 3 is not 'name = number'"),
    ("model_no_low_gain.params", "has no a1_low"),
])
def test_failing_case(run_case, name, text):
    assert_fails(run_case(name), text)


def test_expansive_still_prints_figures(run_case):
    result = run_case("model_a3_positive.params")
    lines = result.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("lna_model_tb"))
    assert float(figures["gain_large_db"]) == pytest.approx(20 * math.log10(4.987) + 0.896, abs=0.01)
    assert result.returncode != 0


def test_missing_file(testbench, tmp_path):
    assert_fails(run(testbench, f"+params={tmp_path / 'nokit.params'}"), "cannot open")


def test_no_file_given(testbench):
    assert_fails(run(testbench), "no parameter file")


def test_long_line(testbench, tmp_path):
    params = tmp_path / "long.params"
    params.write_text("a1 = 4.987\na2 = 0." + "5" * 2000 + "\na3 = -188.3\nnf_db = 1.54\n" + LOW_GAIN)
    assert_fails(run(testbench, f"+params={params}"), "line 2 is too long")


def test_a3_zero(testbench, tmp_path):
    params = tmp_path / "flat.params"
    params.write_text("a1 = 4.987\na2 = 0.52\na3 = 0\nnf_db = 1.54\n" + LOW_GAIN)
    assert_fails(run(testbench, f"+params={params}"), "a3 = 0")


@pytest.mark.parametrize("low_gain, text", [
    ("a1_low = -0.5274\na2_low = 0\na3_low = -0.008045\nnf_low_db = 5.196\n", "a1_low = -0.5274, must be above 0"),
    ("a1_low = 0.5274\na2_low = 0\na3_low = 0\nnf_low_db = 5.196\n", "a3_low = 0 has no intercept"),
    ("a1_low = 0.5274\na2_low = 0\na3_low = -0.008045\nnf_low_db = -1\n", "nf_low_db = -1, must not be negative"),
    ("a1_low = 0.5274\na2_low = 0\na3_low = -0.008045\n", "has no nf_low_db"),
    ("a1_low = 0.5274\na2_low = 0\na3_low = -0.008045\nnf_low_db = 5.196\na2_low = 0\n", "a2_low given again"),
])
def test_low_gain_failures(testbench, tmp_path, low_gain, text):
    params = tmp_path / "low.params"
    params.write_text("a1 = 4.987\na2 = 0.52\na3 = -188.3\nnf_db = 1.54\n" + low_gain)
    assert_fails(run(testbench, f"+params={params}"), text)


# models with one fault each, which the testbench must refuse

def faulty_model(old, new):
    source = SOURCES[0].read_text()
    assert source.count(old) == 1, old
    return source.replace(old, new)


@pytest.mark.parametrize("old, new, text", [
    # the mode taken one sample late
    ("  always @(posedge clock) begin\n",
     "  logic gain_late;\n  always @(posedge clock) gain_late <= gain;\n"
     "  always @(posedge clock) begin\n    logic gain;\n    gain = gain_late;\n",
     "samples do not follow gain"),
    # the bypass left on with en low
    ("else if (en === 1'b0) y = 0.0;",
     "else if (en === 1'b0) y = gain === 1'b0 ? a1_low * u : 0.0;",
     "output is not 0 with en low and gain 0"),
    # an unknown mode read as high gain
    ("else if (gain === 1'b1) y", "else if (gain !== 1'b0) y", "output is finite with gain unknown"),
    # the high-gain noise in both modes
    ("(gain === 1'b0 ? sigma_low : sigma)", "sigma", "nf_low_db"),
    # the high-gain coefficients in both modes
    ("y = a1_low * u + a2_low * u ** 2 + a3_low * u ** 3;", "y = a1 * u + a2 * u ** 2 + a3 * u ** 3;",
     "gain_low_db"),
])
def test_faulty_model(testbench, tmp_path, old, new, text):
    faulty = compile_model(testbench, tmp_path, faulty_model(old, new))
    assert_fails(run(faulty, f"+params={CASES / 'model_typical.params'}"), text)
