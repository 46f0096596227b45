import argparse
import math
import sys

import numpy as np

from measure.figures import MeasureError, finite_figures, parse_number, report, signoff_file

FREQ_TOLERANCE = 1e-6
RANGE_TOLERANCE = 0.01
VOLTAGE_FILE = "loop_voltage.txt"
CURRENT_FILE = "loop_current.txt"


def read_wrdata(path, vectors):
    """Frequencies and complex columns from wrdata with wr_vecnames and wr_singlescale."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None

    lines = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # a complex vector takes two columns, both under its name
    number, header = lines[0]
    columns = 1 + 2 * vectors
    if len(header) != columns or header[0].lower() != "frequency":
        raise MeasureError(
            f"{path}:{number}: header {' '.join(header)!r} is not 'frequency' and "
            f"{vectors} complex vector(s)")
    for index in range(vectors):
        if header[1 + 2 * index] != header[2 + 2 * index]:
            raise MeasureError(f"{path}:{number}: column {2 + 2 * index} is not a complex vector")

    rows = []
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != columns:
            raise MeasureError(f"{where}: {len(fields)} values, {columns} expected")
        rows.append([parse_number(field, f"{where}: value") for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least 2 needed")

    data = np.array(rows)
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and strictly increasing")
    values = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(vectors)]
    return freq, values


def return_ratio(v_a, v_b, i_probe):
    """Middlebrook's double injection: Tv from the voltage run, Ti from the current run.

    v_a and v_b are the driving and the driven side of the series probe with vz = 1,
    and i_probe is the series probe's branch current (from b to a) with iz = 1 into a.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -v_a / v_b
        current_ratio = -(i_probe + 1) / i_probe
        ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return ratio


def read_return_ratio(voltage_path, current_path):
    freq, (v_a, v_b) = read_wrdata(voltage_path, 2)
    current_freq, (i_probe,) = read_wrdata(current_path, 1)
    if len(freq) != len(current_freq) or np.any(np.abs(freq - current_freq) > FREQ_TOLERANCE * freq):
        raise MeasureError(f"{voltage_path} and {current_path} do not share one frequency grid")

    # vz = 1 leaves exactly 1 V across the series probe
    scale = np.maximum(1.0, np.maximum(np.abs(v_a), np.abs(v_b)))
    if np.any(np.abs(v_b - v_a - 1) > 1e-5 * scale):
        raise MeasureError(f"{voltage_path}: v(b) - v(a) is not the 1 V of the series probe")

    ratio = return_ratio(v_a, v_b, i_probe)
    if not np.all(np.isfinite(ratio)):
        bad = freq[~np.isfinite(ratio)][0]
        raise MeasureError(f"return ratio is undefined at {bad / 1e9:g} GHz")
    return freq, ratio


def measure(voltage_path, current_path, fmin=0.1e9, fmax=20e9):
    if not (math.isfinite(fmin) and math.isfinite(fmax) and 0 < fmin < fmax):
        raise MeasureError(f"bad range {fmin:g} to {fmax:g} Hz")

    freq, ratio = read_return_ratio(voltage_path, current_path)
    if freq[0] > fmin * (1 + RANGE_TOLERANCE) or freq[-1] < fmax * (1 - RANGE_TOLERANCE):
        raise MeasureError(
            f"{voltage_path}: data span {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz "
            f"does not cover {fmin / 1e9:g} to {fmax / 1e9:g} GHz")

    inside = (freq >= fmin * (1 - RANGE_TOLERANCE)) & (freq <= fmax * (1 + RANGE_TOLERANCE))
    freq = freq[inside]
    ratio = ratio[inside]
    peak = int(np.argmax(np.abs(ratio)))
    if ratio[peak] == 0:
        raise MeasureError(f"{voltage_path}: the return ratio is zero everywhere, so the loop is open")

    figures = {
        "tfd_margin_db": float(-20 * np.log10(np.abs(ratio[peak]))),
        "peak_freq_ghz": float(freq[peak] / 1e9),
        "peak_phase_deg": float(np.degrees(np.angle(ratio[peak]))),
    }
    return finite_figures(voltage_path, figures)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Loop return ratio by double injection from two ngspice AC runs.")
    parser.add_argument("--voltage", help=f"wrdata of v(a) v(b), vz = 1 (default $SIGNOFF_DIR/{VOLTAGE_FILE})")
    parser.add_argument("--current", help=f"wrdata of i(vprobe), iz = 1 (default $SIGNOFF_DIR/{CURRENT_FILE})")
    parser.add_argument("--fmin", type=float, default=0.1e9, help="lowest frequency in Hz")
    parser.add_argument("--fmax", type=float, default=20e9, help="highest frequency in Hz")
    args = parser.parse_args(argv)

    def compute():
        voltage = args.voltage or signoff_file(VOLTAGE_FILE)
        current = args.current or signoff_file(CURRENT_FILE)
        return measure(voltage, current, args.fmin, args.fmax)

    return report("loop_gain", compute)


if __name__ == "__main__":
    sys.exit(main())
