import argparse
import math
import sys

import numpy as np

from measure.figures import MeasureError, data_lines, finite_figures, parse_number, report, signoff_file

DATA_FILE = "mirror_step.txt"
WINDOW = 100e-9
SETTLED = 0.01
DRIVE_TOLERANCE = 1e-6


def read_wrdata(path):
    """Time, supply current and step drive from wrdata with wr_vecnames and wr_singlescale.

    Columns after the first two are allowed and not used.
    """
    lines = data_lines(path)

    number, header = lines[0]
    if len(header) < 3 or header[0].lower() != "time":
        raise MeasureError(f"{path}:{number}: header {' '.join(header)!r} is not 'time', the supply "
                           "current and the step drive")

    rows = []
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != len(header):
            raise MeasureError(f"{where}: {len(fields)} values, {len(header)} expected")
        rows.append([parse_number(field, f"{where}: value") for field in fields[:3]])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least 2 needed")

    data = np.array(rows)
    time = data[:, 0]
    if time[0] < 0 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: times are not strictly increasing")
    return time, data[:, 1], data[:, 2]


def step_start(time, drive, path="input"):
    """Last sample before the drive leaves 0 on its way to 1."""
    if abs(drive[0]) > DRIVE_TOLERANCE or abs(drive[-1] - 1) > DRIVE_TOLERANCE:
        raise MeasureError(f"{path}: the step drive does not go from 0 to 1 "
                           f"({drive[0]:g} to {drive[-1]:g})")
    first = int(np.argmax(np.abs(drive) > DRIVE_TOLERANCE))
    return time[max(first - 1, 0)]


def window_values(time, value, start, stop, what, path):
    inside = (time >= start) & (time <= stop)
    if time[0] > start or np.count_nonzero(inside) < 2:
        raise MeasureError(f"{path}: too few samples in the {what} window, "
                           f"{start * 1e9:g} to {stop * 1e9:g} ns")
    return value[inside]


def step_figures(time, current, start, window=WINDOW, path="input"):
    """Overshoot and largest reversal of a step response, in percent of its settled change.

    The overshoot is how far the response goes beyond its settled change, and the
    reversal is the largest fall against the direction of the change after any point.
    Both are 0 for a monotonic response, and the reversal also sees ringing that stays
    below the settled value.
    """
    if time[-1] - window < start:
        raise MeasureError(f"{path}: the run ends {(time[-1] - start) * 1e9:g} ns after the step, "
                           f"less than the {window * 1e9:g} ns settling window")

    windows = {
        "pre-step": window_values(time, current, start - window, start, "pre-step", path),
        "final": window_values(time, current, time[-1] - window, time[-1], "final", path),
    }
    # levels at the edge and at the very end, so that a monotonic response reads exactly 0
    before = float(windows["pre-step"][-1])
    change = float(windows["final"][-1]) - before
    if change == 0:
        raise MeasureError(f"{path}: the supply current does not change")
    for what, values in windows.items():
        if np.ptp(values) > SETTLED * abs(change):
            raise MeasureError(f"{path}: the supply current is not settled in the {what} window "
                               f"({np.ptp(values):.3g} mA peak to peak, change {change:.3g} mA)")

    # response scaled to rise from 0 to 1
    response = (current[time >= start] - before) / change
    overshoot = max(0.0, float(np.max(response)) - 1.0)
    reversal = float(np.max(np.maximum.accumulate(response) - response))

    figures = {
        "overshoot_pct": 100 * overshoot,
        "reversal_pct": 100 * reversal,
        "change_ma": change,
        "supply_ma": before,
    }
    return finite_figures(path, figures)


def measure(path, window=WINDOW):
    if not (math.isfinite(window) and window > 0):
        raise MeasureError(f"bad settling window {window:g} s")
    time, current, drive = read_wrdata(path)
    return step_figures(time, current, step_start(time, drive, path), window, path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Overshoot of the supply current's change after a step, from ngspice wrdata.")
    parser.add_argument("--file", help=f"wrdata of supply_ma and the step drive (default $SIGNOFF_DIR/{DATA_FILE})")
    parser.add_argument("--window", type=float, default=WINDOW,
                        help="settled windows before the step and at the end, in s")
    args = parser.parse_args(argv)

    return report("mirror_step", lambda: measure(args.file or signoff_file(DATA_FILE), args.window))


if __name__ == "__main__":
    sys.exit(main())
