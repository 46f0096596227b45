import argparse
import cmath
import math
import sys

import numpy as np

from measure.compression import (COMPRESSION_DB, fit_cubic, incident_amplitude, intercept_dbm,
                                 power_gain_db, scaled_least_squares)
from measure.figures import MeasureError, finite_figures, parse_number, report, signoff_file
from measure.noise_figure import default_temp, noise_figure_db, pick_row

FREQ = 2.44e9
LEVELS = 5
LEVEL_COLUMNS = 9
SETTLING_CONSTANTS = 5
WINDOW_LIMIT_DB = 0.2
LOAD_OHM = 50.0

# the drive has left its first level once it moved by this share of its step
DRIVE_TOLERANCE = 1e-3
# the base may wander by this share of its peak deviation before the step
PRESTEP_TOLERANCE = 0.01

TESTBENCH = "lna_model_tb"
TESTBENCH_FIGURES = ("gain_db", "gain_large_db", "iip3_dbm", "nf_db",
                     "gain_low_db", "iip3_low_dbm", "nf_low_db")
PARAMETERS = ("a1", "a2", "a3", "nf_db", "a1_low", "a2_low", "a3_low", "nf_low_db")
TWO_TONE_FIGURES = ("iip3_dbm", "im3_sign", "iip3_shift_db")


def read_lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    return [(number, line.split()) for number, line in enumerate(lines, start=1)
            if line.strip() and not line.lstrip().startswith("#")]


# bias network step

def read_step(path):
    """Time, base voltage and source drive from wrdata with wr_vecnames and wr_singlescale."""
    lines = read_lines(path)
    if not lines:
        raise MeasureError(f"{path}: empty file")

    number, header = lines[0]
    if len(header) != 3 or header[0].lower() != "time":
        raise MeasureError(f"{path}:{number}: header {' '.join(header)!r} is not "
                           "'time', the base voltage and the source drive")

    rows = []
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != 3:
            raise MeasureError(f"{where}: {len(fields)} values, 3 expected")
        rows.append([parse_number(field, f"{where}: value") for field in fields])
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least 3 needed")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: times are not strictly increasing")
    return data[:, 0], data[:, 1], data[:, 2]


def step_index(drive, path="input"):
    """Last sample before the drive leaves its first level."""
    change = drive[-1] - drive[0]
    if change == 0:
        raise MeasureError(f"{path}: the source drive does not step")
    moved = np.nonzero(np.abs(drive - drive[0]) > DRIVE_TOLERANCE * abs(change))[0]
    if moved[0] == 0:
        raise MeasureError(f"{path}: the source drive steps at the first sample")
    return int(moved[0]) - 1


def bias_time_constant(time, base, drive, path="input"):
    """Time from the peak of the base's deviation to its fall to 1/e of that peak."""
    start = step_index(drive, path)
    deviation = base - base[start]

    peak_index = start + int(np.argmax(np.abs(deviation[start:])))
    peak = deviation[peak_index]
    if peak == 0:
        raise MeasureError(f"{path}: the base does not move after the step")
    if np.ptp(base[:start + 1]) > PRESTEP_TOLERANCE * abs(peak):
        raise MeasureError(f"{path}: the base is not settled before the step "
                           f"({np.ptp(base[:start + 1]):.3g} V peak to peak, "
                           f"peak deviation {abs(peak):.3g} V)")

    # the deviation scaled to fall from 1 at the peak
    response = deviation[peak_index:] / peak
    level = math.exp(-1)
    below = np.nonzero(response <= level)[0]
    if len(below) == 0:
        raise MeasureError(
            f"{path}: the base's deviation stays above 1/e of its peak for the whole run "
            f"({(time[-1] - time[peak_index]) * 1e9:.4g} ns after the peak, "
            f"last {response[-1]:.3f} of the peak)")

    after = peak_index + int(below[0])
    before = after - 1
    fraction = (response[before - peak_index] - level) / (
        response[before - peak_index] - response[after - peak_index])
    crossing = time[before] + fraction * (time[after] - time[before])
    return float(crossing - time[peak_index])


def hold_ns(tau):
    """Whole nanoseconds of at least five time constants."""
    if not (math.isfinite(tau) and tau > 0):
        raise MeasureError(f"bias time constant {tau:g} s is not positive")
    return int(math.ceil(round(SETTLING_CONSTANTS * tau * 1e9, 6)))


def measure_step(path):
    tau = bias_time_constant(*read_step(path), path)
    return finite_figures(path, {"bias_tau_ns": tau * 1e9, "hold_ns": hold_ns(tau)})


# compression levels

def read_levels(path):
    """Input powers and the complex amplitudes of both windows.

    Each row holds the power in dBm, then I and Q of the first and second window at the
    fundamental and then at the second harmonic, where the amplitude is I - jQ.
    """
    pins = []
    rows = []
    for number, fields in read_lines(path):
        where = f"{path}:{number}"
        if len(fields) != LEVEL_COLUMNS:
            raise MeasureError(f"{where}: {len(fields)} fields, {LEVEL_COLUMNS} expected "
                               "(power, then I and Q of two windows at two harmonics)")
        pin = parse_number(fields[0], f"{where}: input power")
        if pins and pin <= pins[-1]:
            raise MeasureError(f"{where}: input power {pin:g} dBm does not rise from "
                               f"{pins[-1]:g} dBm")
        values = [parse_number(text, f"{where}: amplitude") for text in fields[1:]]
        pins.append(pin)
        rows.append([complex(values[index], -values[index + 1]) for index in range(0, 8, 2)])

    if not pins:
        raise MeasureError(f"{path}: no compression levels")
    if len(pins) != LEVELS:
        raise MeasureError(f"{path}: {len(pins)} levels, the fit needs {LEVELS}")

    amplitudes = np.array(rows)
    for index, pin in enumerate(pins):
        for column, what in ((0, "first"), (1, "second")):
            if amplitudes[index, column] == 0:
                raise MeasureError(f"{path}: no fundamental in the {what} window at {pin:g} dBm")
    return np.array(pins), amplitudes[:, 0], amplitudes[:, 1], amplitudes[:, 2], amplitudes[:, 3]


def fit_even(x, y):
    """Least-squares a2 and a4 of y = (a2/2)*x^2 + (a4/2)*x^4."""
    a2, a4 = scaled_least_squares(np.column_stack([x ** 2 / 2, x ** 4 / 2]), y, "second-harmonic fit")
    return a2, a4


def second_order(x, fundamental, harmonic):
    """a2 from the second harmonic's amplitude at each level.

    The sign is that of the harmonic's in-phase part once its phase is referred to twice
    the fundamental's, so that a memoryless polynomial behind any delay or inversion keeps
    a positive a1 and gets back its own a2. The x^4 term takes up the fourth order's share
    of the harmonic and is dropped.
    """
    signed = []
    for first, second in zip(fundamental, harmonic):
        referred = second * cmath.exp(-2j * cmath.phase(first))
        signed.append(math.copysign(abs(second), referred.real))
    a2, _ = fit_even(x, np.array(signed))
    return a2


def fit_window(x, amplitude, what):
    a1, a3 = fit_cubic(x, np.abs(amplitude))
    return a1, a3, intercept_dbm(a1, a3, what)


def fit_levels(path):
    pin, first, second, first_harmonic, second_harmonic = read_levels(path)
    x = incident_amplitude(pin)

    # whole record, then each window
    fundamental = (first + second) / 2
    harmonic = (first_harmonic + second_harmonic) / 2
    a1, a3, iip3 = fit_window(x, fundamental, f"{path}: whole record")

    drop = power_gain_db(pin[0], np.abs(fundamental[0]), LOAD_OHM) - power_gain_db(
        pin, np.abs(fundamental), LOAD_OHM)
    if np.max(drop) >= COMPRESSION_DB:
        level = pin[int(np.argmax(drop >= COMPRESSION_DB))]
        raise MeasureError(f"{path}: the gain at {level:g} dBm is {np.max(drop):.3f} dB below "
                           f"the lowest level's, past 1 dB compression")

    _, _, iip3_first = fit_window(x, first, f"{path}: first window")
    _, _, iip3_second = fit_window(x, second, f"{path}: second window")
    window_error = abs(iip3_first - iip3_second)
    if window_error > WINDOW_LIMIT_DB:
        raise MeasureError(
            f"{path}: the windows' IIP3s differ by {window_error:.3f} dB "
            f"({iip3_first:.3f} and {iip3_second:.3f} dBm), more than {WINDOW_LIMIT_DB} dB, "
            "so the bias has not settled")

    figures = {
        "a1": a1,
        "a2": second_order(x, fundamental, harmonic),
        "a3": a3,
        "iip3_fit_dbm": iip3,
        "iip3_window_error_db": window_error,
    }
    return finite_figures(path, figures)


# small-signal reference

def read_single(path, what):
    """The value of a 'frequency value' table at 2.44 GHz."""
    rows = []
    for number, fields in read_lines(path):
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise MeasureError(f"{where}: expected 'frequency value', found {len(fields)} fields")
        rows.append((parse_number(fields[0], f"{where}: frequency"),
                     parse_number(fields[1], f"{where}: {what}")))
    if not rows:
        raise MeasureError(f"{path}: no {what}")
    return pick_row(rows, FREQ, path)


# low-gain intercept

def read_two_tone(path):
    """iip3_dbm, im3_sign and iip3_shift_db from the figures that measure.two_tone --shift printed."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None

    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise MeasureError(f"{where}: {line.strip()!r} is not 'name = number'")
        if name not in TWO_TONE_FIGURES:
            continue
        if name in figures:
            raise MeasureError(f"{where}: {name} is given twice")
        figures[name] = parse_number(text.strip(), f"{where}: {name}")

    missing = [name for name in TWO_TONE_FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if figures["im3_sign"] not in (1.0, -1.0):
        raise MeasureError(f"{path}: im3_sign = {figures['im3_sign']:g} is neither +1 nor -1")
    if figures["iip3_shift_db"] > WINDOW_LIMIT_DB:
        raise MeasureError(f"{path}: the last two beat periods' IIP3s differ by "
                           f"{figures['iip3_shift_db']:.3f} dB, more than {WINDOW_LIMIT_DB} dB, "
                           "so the bypass has not settled")
    return figures


def cubic_from_intercept(a1, iip3_dbm, sign):
    """a3 of the memoryless cubic whose two-tone intercept is iip3_dbm of available power a tone.

    The intercept's amplitude A is in the model's input units, the incident wave of the
    same power, and |a3| = (4/3)|a1|/A^2.
    """
    if not a1 > 0:
        raise MeasureError(f"linear coefficient a1 = {a1:.6g} V/V is not positive")
    amplitude = float(incident_amplitude(iip3_dbm))
    return sign * 4 / 3 * abs(a1) / amplitude ** 2


def fit_low(ac, noise, two_tone, temp):
    s21_db = read_single(ac, "low-gain S21 in dB")
    a1 = 10 ** (s21_db / 20)
    two_tones = read_two_tone(two_tone)
    # the bypass is taken as odd, so a2 stays zero
    return {
        "a1_low": a1,
        "a2_low": 0.0,
        "a3_low": cubic_from_intercept(a1, two_tones["iip3_dbm"], two_tones["im3_sign"]),
        "iip3_low_dbm": two_tones["iip3_dbm"],
        "iip3_low_shift_db": two_tones["iip3_shift_db"],
        "s21_low_db": s21_db,
        "nf_low_db": noise_figure_db(noise, temp),
    }


def format_value(value):
    return np.format_float_positional(value, precision=6, unique=False, fractional=False,
                                      trim="-")


def write_params(path, corner, figures):
    lines = [f"# lna model parameters at corner {corner}, written by benches/model.sh"]
    lines += [f"{name} = {format_value(figures[name])}" for name in PARAMETERS]
    try:
        with open(path, "w", encoding="ascii") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as err:
        raise MeasureError(f"cannot write {path}: {err}") from None


def measure_fit(levels, ac, noise, temp, corner, params, ac_low, noise_low, two_tone_low):
    if not corner or any(char.isspace() for char in corner):
        raise MeasureError(f"corner name {corner!r} is empty or has spaces")
    figures = fit_levels(levels)
    figures["s21_db"] = read_single(ac, "S21 in dB")
    figures["nf_db"] = noise_figure_db(noise, temp)
    figures.update(fit_low(ac_low, noise_low, two_tone_low, temp))

    # a deck that failed to switch the mode gives a low-gain S21 no lower than high gain's
    if not figures["s21_low_db"] < figures["s21_db"]:
        raise MeasureError(f"{ac_low}: low-gain S21 of {figures['s21_low_db']:.4g} dB is not below "
                           f"the high-gain {figures['s21_db']:.4g} dB of {ac}")
    figures = finite_figures(levels, figures)
    write_params(params, corner, figures)
    return figures


# model testbench

def read_testbench(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = [line.strip() for line in handle.read().splitlines()]
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None

    failures = [line for line in lines if line.startswith(f"{TESTBENCH}: FAIL")]
    if failures:
        raise MeasureError(f"{path}: {failures[0]}")
    lines = [line for line in lines if line]
    if not lines or lines[-1] != f"{TESTBENCH}: PASS":
        raise MeasureError(f"{path}: the last line is not '{TESTBENCH}: PASS'")

    figures = {}
    for line in lines:
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in TESTBENCH_FIGURES:
            continue
        if name in figures:
            raise MeasureError(f"{path}: {name} is printed twice")
        figures[name] = parse_number(text.strip(), f"{path}: {name}")
    missing = [name for name in TESTBENCH_FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def measure_testbench(log, ac, ac_low):
    model = read_testbench(log)
    s21 = read_single(ac, "S21 in dB")
    s21_low = read_single(ac_low, "low-gain S21 in dB")
    figures = {
        "gain_model_db": model["gain_db"],
        "nf_model_db": model["nf_db"],
        "iip3_dbm": model["iip3_dbm"],
        "s21_error_db": abs(model["gain_db"] - s21),
        "gain_model_low_db": model["gain_low_db"],
        "nf_model_low_db": model["nf_low_db"],
        "iip3_model_low_dbm": model["iip3_low_dbm"],
        "s21_low_error_db": abs(model["gain_low_db"] - s21_low),
    }
    return finite_figures(log, figures)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Bias time constant, cubic fit and parameter file of the amplifier's "
                    "real-number model, and the model testbench's figures.")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("step", help="time constant of the input bias network")
    step.add_argument("--file", help="wrdata of time, base and drive "
                                     "(default $SIGNOFF_DIR/bias_step.txt)")

    fit = commands.add_parser("fit", help="a1, a2, a3, S21 and NF of both modes, and the "
                                           "parameter file")
    fit.add_argument("--levels", help="I and Q table (default $SIGNOFF_DIR/model_levels.txt)")
    fit.add_argument("--ac", help="S21 in dB at 2.44 GHz (default $SIGNOFF_DIR/model_ac.txt)")
    fit.add_argument("--noise", help="input noise spectrum (default $SIGNOFF_DIR/noise_in.txt)")
    fit.add_argument("--ac-low", help="low-gain S21 in dB at 2.44 GHz "
                                      "(default $SIGNOFF_DIR/model_ac_low.txt)")
    fit.add_argument("--noise-low", help="low-gain input noise spectrum "
                                         "(default $SIGNOFF_DIR/noise_in_low.txt)")
    fit.add_argument("--two-tone-low", help="figures of measure.two_tone --shift in low gain "
                                            "(default $SIGNOFF_DIR/two_tone_low.log)")
    fit.add_argument("--temp", type=float, help="circuit temperature in Celsius "
                                                "(default $SIGNOFF_TEMP)")
    fit.add_argument("--corner", required=True, help="corner named in the parameter file")
    fit.add_argument("--params", help="parameter file to write "
                                      "(default $SIGNOFF_DIR/lna_model.params)")

    testbench = commands.add_parser("testbench", help="figures of the model testbench's log")
    testbench.add_argument("--log", help="testbench output (default $SIGNOFF_DIR/lna_model_tb.log)")
    testbench.add_argument("--ac", help="S21 in dB at 2.44 GHz (default $SIGNOFF_DIR/model_ac.txt)")
    testbench.add_argument("--ac-low", help="low-gain S21 in dB at 2.44 GHz "
                                            "(default $SIGNOFF_DIR/model_ac_low.txt)")

    args = parser.parse_args(argv)

    def compute():
        if args.command == "step":
            return measure_step(args.file or signoff_file("bias_step.txt"))
        if args.command == "fit":
            return measure_fit(
                args.levels or signoff_file("model_levels.txt"),
                args.ac or signoff_file("model_ac.txt"),
                args.noise or signoff_file("noise_in.txt"),
                args.temp if args.temp is not None else default_temp(),
                args.corner,
                args.params or signoff_file("lna_model.params"),
                args.ac_low or signoff_file("model_ac_low.txt"),
                args.noise_low or signoff_file("noise_in_low.txt"),
                args.two_tone_low or signoff_file("two_tone_low.log"))
        return measure_testbench(args.log or signoff_file("lna_model_tb.log"),
                                 args.ac or signoff_file("model_ac.txt"),
                                 args.ac_low or signoff_file("model_ac_low.txt"))

    return report("model_fit", compute)


if __name__ == "__main__":
    sys.exit(main())
