import argparse
import sys

import numpy as np

from measure.figures import MeasureError, finite_figures, read_columns, report, require_klu, signoff_file

DATA_FILE = "mode_step.txt"
COLUMNS = ("time", "out_i", "out_q", "power", "v(gain_drive)")
FREQUENCY = 2.44e9

CYCLES = 10
REFERENCE = 200e-9
BAND_DB = 0.5
SPREAD_DB = 0.1


def read_wrdata(path):
    """Columns of wrdata with wr_vecnames and wr_singlescale, by their header names."""
    return read_columns(path, COLUMNS)


def edges(time, drive, path):
    """Times where the gain drive crosses half its swing, each with its direction."""
    low, high = float(np.min(drive)), float(np.max(drive))
    if high - low <= 0:
        raise MeasureError(f"{path}: the gain drive does not move")
    above = drive > (low + high) / 2
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        start, stop = drive[index], drive[index + 1]
        fraction = ((low + high) / 2 - start) / (stop - start)
        found.append((time[index] + fraction * (time[index + 1] - time[index]), "rise" if stop > start else "fall"))
    if sorted(direction for _, direction in found) != ["fall", "rise"]:
        raise MeasureError(f"{path}: the gain drive has {len(found)} edge(s), one fall and one rise expected")
    return found


class Integral:
    """Running trapezoidal integral of a sampled trace, read at any time inside the run."""

    def __init__(self, time, value):
        self.time = time
        self.total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
        self.value = value

    def at(self, moment):
        index = int(np.clip(np.searchsorted(self.time, moment) - 1, 0, len(self.time) - 2))
        step = moment - self.time[index]
        start, stop = self.value[index], self.value[index + 1]
        slope = (stop - start) / (self.time[index + 1] - self.time[index])
        return self.total[index] + step * (start + slope * step / 2)

    def over(self, start, stop):
        return self.at(stop) - self.at(start)


def segment(trace, start, stop, what, path):
    """Tone amplitude in consecutive windows of whole cycles from an edge, the settled amplitude and its time."""
    width = CYCLES / FREQUENCY
    count = int((stop - start) / width)
    if count * width < REFERENCE + width:
        raise MeasureError(f"{path}: the {what} segment holds {(stop - start) * 1e9:g} ns, too short for "
                           f"{REFERENCE * 1e9:g} ns of settled reference after a window")

    bounds = start + width * np.arange(count + 1)
    in_phase = np.array([trace["out_i"].over(a, b) for a, b in zip(bounds[:-1], bounds[1:])])
    quadrature = np.array([trace["out_q"].over(a, b) for a, b in zip(bounds[:-1], bounds[1:])])
    amplitude = 2 * np.hypot(in_phase, quadrature) / width
    if np.any(amplitude <= 0):
        raise MeasureError(f"{path}: no tone at the output in the {what} segment")
    level = 20 * np.log10(amplitude)

    # the settled level is the mean of the windows that end inside the reference
    reference = bounds[1:] > bounds[-1] - REFERENCE
    settled = float(np.mean(level[reference]))
    spread = float(np.ptp(level[reference]))
    if spread > SPREAD_DB:
        raise MeasureError(f"{path}: the {what} segment is not settled, its last {REFERENCE * 1e9:g} ns "
                           f"spread {spread:.3g} dB, more than {SPREAD_DB:g} dB")

    outside = np.nonzero(np.abs(level - settled) > BAND_DB)[0]
    settle = float(bounds[outside[-1] + 1] - start) if len(outside) else 0.0
    return settled, settle, (bounds[-1] - REFERENCE, bounds[-1])


def measure(path):
    data = read_wrdata(path)
    time = data["time"]
    trace = {name: Integral(time, data[name]) for name in ("out_i", "out_q", "power")}

    found = edges(time, data["v(gain_drive)"], path)
    ends = [found[1][0], time[-1]]
    results = {}
    for (start, direction), stop in zip(found, ends):
        mode = "low" if direction == "fall" else "high"
        results[direction] = segment(trace, start, stop, f"{mode}-gain", path)

    if results["fall"][0] >= results["rise"][0]:
        raise MeasureError(f"{path}: the settled tone after the fall of the gain pin is not below "
                           "the one after its rise")

    # settled supply power at the end of each segment; the core's own draw in high gain
    # proves the trace's sign, and the low-gain figure is a magnitude because a few nA can
    # flow back into vcc with the core off
    power = {}
    for direction in ("fall", "rise"):
        first, last = results[direction][2]
        power[direction] = trace["power"].over(first, last) / (last - first)
    if power["rise"] <= 0:
        raise MeasureError(f"{path}: the settled high-gain supply power is not positive "
                           f"({power['rise']:.4g} mW), so the power trace has the wrong sign")

    # no gains: the bench's 40 ps step reads the settled tones low, by 2.7 dB in high gain
    figures = {
        "settle_fall_ns": 1e9 * results["fall"][1],
        "settle_rise_ns": 1e9 * results["rise"][1],
        "mode_settle_ns": 1e9 * max(results["fall"][1], results["rise"][1]),
        "power_low_mw": abs(power["fall"]),
        "power_high_mw": power["rise"],
    }
    return finite_figures(path, figures)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Settling of the output tone after each edge of the gain pin, from ngspice wrdata "
                    "of the quadrature products, the supply power and the gain drive.")
    parser.add_argument("--file", help=f"wrdata of {' '.join(COLUMNS[1:])} (default $SIGNOFF_DIR/{DATA_FILE})")
    parser.add_argument("--klu-log", help="ngspice log of the run, which must name KLU as its solver")
    args = parser.parse_args(argv)

    def compute():
        if args.klu_log:
            require_klu(args.klu_log)
        return measure(args.file or signoff_file(DATA_FILE))

    return report("mode_settle", compute)


if __name__ == "__main__":
    sys.exit(main())
