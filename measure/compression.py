import argparse
import math
import sys

import numpy as np

from measure.figures import MeasureError, finite_figures, parse_number, report, signoff_file

SOURCE_OHM = 50.0
COMPRESSION_DB = 1.0
MIN_LEVELS = 4
MIN_FIT_LEVELS = 3


def parse_row(fields, where):
    pin = parse_number(fields[0], f"{where}: input power")

    # four columns are the wrdata layout, which repeats the input power before the early amplitude
    if len(fields) == 4:
        repeated = parse_number(fields[2], f"{where}: repeated input power")
        if not math.isclose(repeated, pin, rel_tol=1e-9, abs_tol=1e-9):
            raise MeasureError(
                f"{where}: third column {repeated:g} dBm does not repeat "
                f"the input power {pin:g} dBm")
        fields = fields[:2] + fields[3:]

    amplitudes = [parse_number(text, f"{where}: output amplitude") for text in fields[1:]]
    for value in amplitudes:
        if value <= 0:
            raise MeasureError(f"{where}: output amplitude {value:g} V is not positive")
    return pin, amplitudes


def read_sweep(path):
    """Input power in dBm, output amplitude in V and the early amplitude (or None)."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None

    columns = None
    pins = []
    amplitudes = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue

        where = f"{path}:{number}"
        if len(fields) not in (2, 3, 4):
            raise MeasureError(
                f"{where}: expected 'pin_dbm vout_peak_v [vout_peak_early_v]', "
                f"found {len(fields)} fields")
        if columns is None:
            columns = len(fields)
        elif len(fields) != columns:
            raise MeasureError(f"{where}: {len(fields)} fields, earlier rows have {columns}")

        pin, values = parse_row(fields, where)
        if pins and pin <= pins[-1]:
            raise MeasureError(
                f"{where}: input power {pin:g} dBm does not rise from {pins[-1]:g} dBm, "
                "rows must be sorted by rising power")
        pins.append(pin)
        amplitudes.append(values)

    if not pins:
        raise MeasureError(f"{path}: no compression data")
    if len(pins) < MIN_LEVELS:
        raise MeasureError(f"{path}: {len(pins)} levels, at least {MIN_LEVELS} are needed")

    amplitudes = np.array(amplitudes)
    early = amplitudes[:, 1] if amplitudes.shape[1] > 1 else None
    return np.array(pins), amplitudes[:, 0], early


def dbm_to_watts(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm) / 10)


def watts_to_dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def incident_amplitude(pin_dbm):
    return np.sqrt(2 * SOURCE_OHM * dbm_to_watts(pin_dbm))


def power_gain_db(pin_dbm, vout, rload):
    pout = vout ** 2 / (2 * rload)
    return 10 * np.log10(pout / dbm_to_watts(pin_dbm))


def linear_levels(drop_db):
    """Count of leading levels whose gain is less than 1 dB below the first level."""
    compressed = np.nonzero(drop_db >= COMPRESSION_DB)[0]
    return int(compressed[0]) if len(compressed) else len(drop_db)


def scaled_least_squares(design, y, what):
    """Least-squares coefficients of the design's columns, one for each."""
    # columns are normalized because a high power of x is several decades below x at small signal
    scale = np.max(np.abs(design), axis=0)
    solution, _, rank, _ = np.linalg.lstsq(design / scale, y, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError(f"{what} is singular")
    return [float(value) for value in solution / scale]


def fit_cubic(x, y):
    """Least-squares a1 and a3 of y = a1*x + (3/4)*a3*x^3."""
    a1, a3 = scaled_least_squares(np.column_stack([x, 0.75 * x ** 3]), y, "cubic fit")
    return a1, a3


def intercept_dbm(a1, a3, what="fit"):
    if a1 <= 0:
        raise MeasureError(f"{what}: linear coefficient a1 = {a1:.6g} V/V is not positive")
    if a3 >= 0:
        raise MeasureError(
            f"{what}: cubic coefficient a3 = {a3:.6g} V/V^3 has the sign of a1, "
            "the amplifier is expansive, not compressive")
    amplitude_sq = (4 / 3) * abs(a1 / a3)
    return float(watts_to_dbm(amplitude_sq / (2 * SOURCE_OHM)))


def measure(path, rload=50.0):
    if not (math.isfinite(rload) and rload > 0):
        raise MeasureError(f"load resistance {rload} ohm is not positive")

    pin, vout, early = read_sweep(path)
    gain = power_gain_db(pin, vout, rload)
    drop = gain[0] - gain
    count = linear_levels(drop)

    # cubic fit below the 1 dB point
    if count < MIN_FIT_LEVELS:
        raise MeasureError(
            f"{path}: {count} levels below 1 dB compression, "
            f"at least {MIN_FIT_LEVELS} are needed for the cubic fit")
    x = incident_amplitude(pin[:count])
    a1, a3 = fit_cubic(x, vout[:count])
    iip3 = intercept_dbm(a1, a3, path)

    # 1 dB point between the bracketing levels
    if count == len(pin):
        raise MeasureError(
            f"{path}: the sweep did not reach 1 dB compression "
            f"(largest gain drop {np.max(drop):.3f} dB at up to {pin[-1]:g} dBm)")
    below, above = count - 1, count
    fraction = (COMPRESSION_DB - drop[below]) / (drop[above] - drop[below])
    p1db = pin[below] + fraction * (pin[above] - pin[below])

    figures = {
        "gain_small_db": float(gain[0]),
        "p1db_dbm": float(p1db),
        "iip3_fit_dbm": iip3,
        "a1": a1,
        "a3": a3,
    }

    # early window over the same levels
    if early is not None:
        early_a1, early_a3 = fit_cubic(x, early[:count])
        early_iip3 = intercept_dbm(early_a1, early_a3, f"{path}: early window")
        figures["iip3_fit_early_dbm"] = early_iip3
        figures["iip3_window_error_db"] = abs(iip3 - early_iip3)

    return finite_figures(path, figures)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Small-signal gain, input 1 dB compression and fitted IIP3 "
                    "from a 2.44 GHz compression sweep.")
    parser.add_argument("--file", help="sweep table (default $SIGNOFF_DIR/compression.txt)")
    parser.add_argument("--rload", type=float, default=50.0, help="load resistance in ohm")
    args = parser.parse_args(argv)

    return report("compression", lambda: measure(args.file or signoff_file("compression.txt"), args.rload))


if __name__ == "__main__":
    sys.exit(main())
