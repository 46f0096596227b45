import argparse
import math
import sys

import numpy as np

from measure.figures import MeasureError, finite_figures, read_columns, report, require_klu, signoff_file
from measure.mode_settle import Integral

DATA_FILE = "tone_sweep.txt"
COLUMNS = ("time", "out_i", "out_q", "v(envelope)")
FREQUENCY = 2.44e9
SOURCE_OHM = 50.0

CYCLES = 12
LEVEL_TOLERANCE = 1e-6
DB_TOLERANCE = 1e-6
SETTLED_DB = 0.02
DEVIATION_DB = 1.0
BRACKET_DB = 1.0
TOP_DBM = 16.0
MIN_LEVELS = 3


def read_wrdata(path):
    """Columns of wrdata with wr_vecnames and wr_singlescale, by their header names."""
    return read_columns(path, COLUMNS)


def plateaus(time, envelope, path):
    """Start, end and emf of each stretch where the envelope holds its value, two windows or longer."""
    width = CYCLES / FREQUENCY
    same = np.abs(np.diff(envelope)) <= LEVEL_TOLERANCE * np.max(np.abs(envelope))
    found = []
    start = None
    for index, held in enumerate(same):
        if held and start is None:
            start = index
        if start is not None and (not held or index == len(same) - 1):
            stop = index + 1 if held else index
            if time[stop] - time[start] >= 2 * width:
                found.append((time[start], time[stop], float(envelope[start])))
            start = None
    if len(found) < MIN_LEVELS:
        raise MeasureError(f"{path}: {len(found)} level(s) held for two windows of {CYCLES} cycles, "
                           f"at least {MIN_LEVELS} needed")
    return found


def available_dbm(emf):
    if emf <= 0:
        raise MeasureError(f"source emf {emf:g} V is not positive")
    return 10 * math.log10((emf / 2) ** 2 / (2 * SOURCE_OHM) / 1e-3)


def level_gains(path):
    """Available input power and gain of each level, from its last window of whole cycles."""
    data = read_wrdata(path)
    time = data["time"]
    products = {name: Integral(time, data[name]) for name in ("out_i", "out_q")}
    width = CYCLES / FREQUENCY

    def amplitude(start, stop):
        return 2 * math.hypot(products["out_i"].over(start, stop), products["out_q"].over(start, stop)) / width

    pins, gains, drifts = [], [], []
    for start, stop, emf in plateaus(time, data["v(envelope)"], path):
        pin = available_dbm(emf)
        late = amplitude(stop - width, stop)
        early = amplitude(stop - 2 * width, stop - width)
        if late <= 0 or early <= 0:
            raise MeasureError(f"{path}: no tone at the output at {pin:.2f} dBm")
        if pins and pin <= pins[-1]:
            raise MeasureError(f"{path}: the level at {pin:.2f} dBm does not rise from {pins[-1]:.2f} dBm")
        pins.append(pin)
        gains.append(20 * math.log10(late / (emf / 2)))
        drifts.append(abs(20 * math.log10(late / early)))
    return np.array(pins), np.array(gains), np.array(drifts)


def require_settled(pins, drifts, last, path):
    """Every level up to index last must have its last two windows within SETTLED_DB."""
    for pin, drift in zip(pins[:last + 1], drifts[:last + 1]):
        if drift > SETTLED_DB:
            raise MeasureError(f"{path}: the level at {pin:.2f} dBm is not settled, its last two windows differ by "
                               f"{drift:.3g} dB")


def first_moved(gains):
    """Index of the first level whose gain lies DEVIATION_DB or more from the lowest level's, or None."""
    moved = np.flatnonzero(np.abs(np.asarray(gains) - gains[0]) >= DEVIATION_DB)
    return int(moved[0]) if moved.size else None


def deviation_point(pins, gains, top_dbm=TOP_DBM):
    """Input level where the gain first moves 1 dB from the lowest level's, interpolated.

    Returns the level, whether the gain fell there and whether it rose. A sweep that never
    moves 1 dB gives its top level with neither, and must have reached top_dbm.
    """
    change = gains - gains[0]
    index = first_moved(gains)
    if index is not None:
        spacing = pins[index] - pins[index - 1]
        if spacing > BRACKET_DB + DB_TOLERANCE:
            raise MeasureError(f"the gain moved 1 dB between {pins[index - 1]:.2f} and {pins[index]:.2f} dBm, "
                               f"levels {spacing:.2f} dB apart, at most {BRACKET_DB:g} dB allowed")
        target = math.copysign(DEVIATION_DB, change[index])
        fraction = (target - change[index - 1]) / (change[index] - change[index - 1])
        point = pins[index - 1] + fraction * spacing
        return float(point), change[index] < 0, change[index] > 0
    if pins[-1] < top_dbm - DB_TOLERANCE:
        raise MeasureError(f"the sweep ends at {pins[-1]:.2f} dBm with the gain within 1 dB, "
                           f"short of {top_dbm:g} dBm")
    return float(pins[-1]), False, False


def measure(path, top_dbm=TOP_DBM):
    pins, gains, drifts = level_gains(path)
    try:
        p1db, compressed, expanded = deviation_point(pins, gains, top_dbm)
    except MeasureError as err:
        raise MeasureError(f"{path}: {err}") from None

    # levels past the first one 1 dB off are not read, so they need not have settled
    moved = first_moved(gains)
    top = len(pins) - 1 if moved is None else moved
    require_settled(pins, drifts, top, path)
    figures = {
        "gain_small_db": float(gains[0]),
        "gain_top_db": float(gains[top]),
        "top_dbm": float(pins[top]),
        "p1db_dbm": p1db,
        # with compressed = 0 and expanded = 0 the gain held within 1 dB up to the top level,
        # so p1db_dbm is a lower bound, which is enough for a least-value row
        "compressed": 1.0 if compressed else 0.0,
        "expanded": 1.0 if expanded else 0.0,
    }
    return finite_figures(path, figures)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Small-signal gain and input 1 dB point of a stepped 2.44 GHz tone, from ngspice wrdata "
                    "of the quadrature products and the source's peak emf, held level by level.")
    parser.add_argument("--file", help=f"wrdata of {' '.join(COLUMNS[1:])} (default $SIGNOFF_DIR/{DATA_FILE})")
    parser.add_argument("--klu-log", help="ngspice log of the run, which must name KLU as its solver")
    parser.add_argument("--top-dbm", type=float, default=TOP_DBM,
                        help=f"level that a sweep without a 1 dB move must reach (default {TOP_DBM:g})")
    args = parser.parse_args(argv)

    def compute():
        if args.klu_log:
            require_klu(args.klu_log)
        return measure(args.file or signoff_file(DATA_FILE), args.top_dbm)

    return report("tone_sweep", compute)


if __name__ == "__main__":
    sys.exit(main())
