import argparse
import math
import sys

import numpy as np

from measure.figures import MeasureError, data_lines, finite_figures, parse_number, report, require_klu, signoff_file

DATA_FILE = "two_tone.txt"
F1 = 2.440e9
F2 = 2.460e9
BEAT = 1 / (F2 - F1)
LOAD_OHM = 50.0
PIN_DBM = -10.0

GRID_TOLERANCE = 1e-3
SAMPLES_PER_CYCLE = 10
FLOOR_MARGIN_DB = 20.0
SIGN_MARGIN = 0.5

# bins of the beat grid from 0.5 to 1.5 GHz hold no product below order 25
FLOOR_BINS = range(25, 76)


def read_wrdata(path):
    """Time and output voltage from wrdata with wr_vecnames and wr_singlescale.

    Columns after the first two are allowed and not used.
    """
    lines = data_lines(path)

    number, header = lines[0]
    if len(header) < 2 or header[0].lower() != "time":
        raise MeasureError(f"{path}:{number}: header {' '.join(header)!r} is not 'time' and the output voltage")

    rows = []
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != len(header):
            raise MeasureError(f"{where}: {len(fields)} values, {len(header)} expected")
        rows.append([parse_number(field, f"{where}: value") for field in fields[:2]])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least 2 needed")

    data = np.array(rows)
    return data[:, 0], data[:, 1]


def uniform_step(time, path):
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.any(np.abs(steps - step) > GRID_TOLERANCE * step):
        raise MeasureError(f"{path}: times are not on a uniform grid "
                           f"(steps {np.min(steps):.6g} to {np.max(steps):.6g} s); linearize the run first")
    if step > 1 / (SAMPLES_PER_CYCLE * (2 * F2 - F1)):
        raise MeasureError(f"{path}: a step of {step * 1e12:g} ps gives fewer than "
                           f"{SAMPLES_PER_CYCLE} samples a cycle at {(2 * F2 - F1) / 1e9:g} GHz")
    return step


def window_samples(step, path):
    count = BEAT / step
    if abs(count - round(count)) > GRID_TOLERANCE:
        raise MeasureError(f"{path}: the beat period of {BEAT * 1e9:g} ns is not a whole number "
                           f"of {step * 1e12:g} ps steps")
    return int(round(count))


def phasor(time, voltage, frequency):
    """Peak phasor at a frequency over a window of whole periods, trapezoidal weights."""
    weights = np.ones(len(time))
    weights[0] = weights[-1] = 0.5
    return complex(2 * np.sum(weights * voltage * np.exp(-2j * np.pi * frequency * time)) / (len(time) - 1))


def power_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)


def window_figures(time, voltage, pin_dbm, where):
    """Tones, third-order products and IIP3 over one window of whole beat periods."""
    tones = {name: phasor(time, voltage, frequency) for name, frequency in
             (("f1", F1), ("f2", F2), ("low", 2 * F1 - F2), ("high", 2 * F2 - F1))}
    fundamental = min(abs(tones["f1"]), abs(tones["f2"]))
    product = max(abs(tones["low"]), abs(tones["high"]))
    if fundamental == 0:
        raise MeasureError(f"{where}: a fundamental is zero")
    if product == 0:
        raise MeasureError(f"{where}: no third-order product")

    # the products must stand clear of bins that no low-order product reaches
    floor = max(abs(phasor(time, voltage, index / BEAT)) for index in FLOOR_BINS)
    if floor > 0 and 20 * math.log10(product / floor) < FLOOR_MARGIN_DB:
        raise MeasureError(f"{where}: the third-order products ({power_dbm(product):.1f} dBm) are within "
                           f"{FLOOR_MARGIN_DB:g} dB of the floor ({power_dbm(floor):.1f} dBm)")

    # sign of a3 for a memoryless cubic; a delay through the band cancels in this product
    sign_product = tones["low"] * tones["f1"].conjugate() ** 2 * tones["f2"]
    if abs(sign_product.real) < SIGN_MARGIN * abs(sign_product):
        raise MeasureError(f"{where}: the lower product is {math.degrees(math.atan2(sign_product.imag, sign_product.real)):.0f} "
                           "degrees from the cube of the tones, too near quadrature to give a sign")

    p_fund = power_dbm(fundamental)
    p_im3 = power_dbm(product)
    return {
        "p_fund_dbm": p_fund,
        "p_im3_dbm": p_im3,
        "iip3_dbm": pin_dbm + (p_fund - p_im3) / 2,
        "im3_sign": 1.0 if sign_product.real > 0 else -1.0,
    }


def measure(path, pin_dbm=PIN_DBM, shift=False):
    if not math.isfinite(pin_dbm):
        raise MeasureError(f"input power {pin_dbm} dBm is not finite")
    time, voltage = read_wrdata(path)
    step = uniform_step(time, path)
    count = window_samples(step, path)

    windows = 2 if shift else 1
    if len(time) - 1 < windows * count:
        raise MeasureError(f"{path}: the run holds {(time[-1] - time[0]) * 1e9:g} ns, less than "
                           f"{windows} beat period(s) of {BEAT * 1e9:g} ns")

    last = len(time) - 1
    figures = window_figures(time[last - count:], voltage[last - count:], pin_dbm,
                             f"{path}: last beat period")
    if shift:
        earlier = slice(last - 2 * count, last - count + 1)
        before = window_figures(time[earlier], voltage[earlier], pin_dbm, f"{path}: beat period before the last")
        figures["iip3_shift_db"] = abs(figures["iip3_dbm"] - before["iip3_dbm"])
    return finite_figures(path, figures)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fundamentals, third-order products and IIP3 of a two-tone run at 2.440 and 2.460 GHz "
                    "over the last whole beat period of ngspice wrdata (uniform time grid).")
    parser.add_argument("--file", help=f"wrdata of time and the output voltage (default $SIGNOFF_DIR/{DATA_FILE})")
    parser.add_argument("--pin", type=float, default=PIN_DBM,
                        help=f"available input power a tone in dBm (default {PIN_DBM:g})")
    parser.add_argument("--shift", action="store_true",
                        help="also analyse the beat period before the last and print the IIP3 difference")
    parser.add_argument("--klu-log", help="ngspice log of the run, which must name KLU as its solver")
    args = parser.parse_args(argv)

    def compute():
        if args.klu_log:
            require_klu(args.klu_log)
        return measure(args.file or signoff_file(DATA_FILE), args.pin, args.shift)

    return report("two_tone", compute)


if __name__ == "__main__":
    sys.exit(main())
