import argparse
import math
import re
import sys

import numpy as np

from measure.figures import MeasureError, finite_figures, report, signoff_file

RANGE_TOLERANCE = 0.01
REFERENCE_OHM = 50.0
UNIT_SCALE = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def parse_options(fields, where):
    unit = "ghz"
    parameter = "s"
    form = "ma"
    reference = None

    position = 1
    while position < len(fields):
        word = fields[position].lower()
        if word in UNIT_SCALE:
            unit = word
        elif word in ("s", "y", "z", "h", "g"):
            parameter = word
        elif word in ("ri", "ma", "db"):
            form = word
        elif word == "r":
            if position + 1 >= len(fields):
                raise MeasureError(f"{where}: option line has R without a value")
            try:
                reference = float(fields[position + 1])
            except ValueError:
                raise MeasureError(
                    f"{where}: reference impedance {fields[position + 1]!r} is not a number") from None
            position += 1
        else:
            raise MeasureError(f"{where}: unknown option {fields[position]!r}")
        position += 1

    if parameter != "s":
        raise MeasureError(f"{where}: {parameter.upper()} parameters, S parameters expected")
    if reference is None:
        reference = REFERENCE_OHM
    if not math.isclose(reference, REFERENCE_OHM, rel_tol=1e-9):
        raise MeasureError(f"{where}: reference impedance {reference:g} ohm, 50 ohm expected")
    return UNIT_SCALE[unit], form


def to_complex(first, second, form):
    if form == "ri":
        return first + 1j * second
    if form == "db":
        first = 10 ** (first / 20)
    return first * np.exp(1j * np.radians(second))


def read_touchstone(path):
    """Frequencies in Hz and S as an (n, 2, 2) array from a 2-port Touchstone file."""
    match = re.search(r"\.s(\d+)p$", path, re.IGNORECASE)
    if match and int(match.group(1)) != 2:
        raise MeasureError(f"{path}: {match.group(1)}-port file, 2-port expected")

    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None

    scale = None
    form = None
    rows = []
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        text = line.split("!", 1)[0].strip()
        if not text:
            continue

        if text.startswith("#"):
            if scale is not None:
                raise MeasureError(f"{where}: second option line")
            if rows:
                raise MeasureError(f"{where}: option line after data")
            scale, form = parse_options(text.split(), where)
            continue

        if text.startswith("["):
            keyword = re.match(r"\[number of ports\]\s*(\S+)", text, re.IGNORECASE)
            if keyword and keyword.group(1) != "2":
                raise MeasureError(f"{where}: {keyword.group(1)} ports, 2-port expected")
            raise MeasureError(f"{where}: Touchstone 2 keyword lines are not supported")

        if scale is None:
            raise MeasureError(f"{where}: data before the '#' option line")

        fields = text.split()
        if len(fields) != 9:
            raise MeasureError(
                f"{where}: {len(fields)} values, a 2-port row holds 9 "
                "(frequency and S11, S21, S12, S22 as pairs)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{where}: non-numeric value in {text!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{where}: non-finite value in {text!r}")
        rows.append(values)

    if scale is None:
        raise MeasureError(f"{path}: no '#' option line")
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.array(rows)
    freq = data[:, 0] * scale
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies are not strictly increasing")

    # column order of a 2-port row is S11, S21, S12, S22
    pairs = [to_complex(data[:, 1 + 2 * k], data[:, 2 + 2 * k], form) for k in range(4)]
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = pairs[0]
    s[:, 1, 0] = pairs[1]
    s[:, 0, 1] = pairs[2]
    s[:, 1, 1] = pairs[3]
    return freq, s


def stability_factors(s):
    """Edwards-Sinsky mu and mu', and Rollett K, for each frequency.

    mu is the distance from the centre of the load plane to the nearest load
    that oscillates with some passive source, and mu' is its counterpart in
    the source plane.
    """
    s11 = s[:, 0, 0]
    s21 = s[:, 1, 0]
    s12 = s[:, 0, 1]
    s22 = s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)

    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
        mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + loop)
        k_factor = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return mu, mu_prime, k_factor


def measure(path, fmin=0.1e9, fmax=20e9):
    if not (math.isfinite(fmin) and math.isfinite(fmax) and 0 < fmin <= fmax):
        raise MeasureError(f"bad range {fmin:g} to {fmax:g} Hz")

    freq, s = read_touchstone(path)
    if freq[0] > fmin * (1 + RANGE_TOLERANCE) or freq[-1] < fmax * (1 - RANGE_TOLERANCE):
        raise MeasureError(
            f"{path}: data span {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz "
            f"does not cover {fmin / 1e9:g} to {fmax / 1e9:g} GHz")

    inside = (freq >= fmin * (1 - RANGE_TOLERANCE)) & (freq <= fmax * (1 + RANGE_TOLERANCE))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(
            f"{path}: {np.count_nonzero(inside)} point(s) in {fmin / 1e9:g} to "
            f"{fmax / 1e9:g} GHz, at least 2 needed")
    freq = freq[inside]
    mu, mu_prime, k_factor = stability_factors(s[inside])

    if np.any(np.isnan(mu)) or np.any(np.isnan(mu_prime)):
        bad = freq[np.isnan(mu) | np.isnan(mu_prime)][0]
        raise MeasureError(f"{path}: mu is undefined at {bad / 1e9:g} GHz")

    least = np.minimum(mu, mu_prime)
    worst = int(np.argmin(least))
    figures = {
        "mu_min": float(least[worst]),
        "mu_min_freq_ghz": float(freq[worst] / 1e9),
        "mu_low": float(least[0]),
        "k_factor_min": float(np.min(k_factor)),
    }
    return finite_figures(path, figures)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Stability factors mu, mu' and K from a 2-port Touchstone file.")
    parser.add_argument("--file", help="Touchstone file (default $SIGNOFF_DIR/stability.s2p)")
    parser.add_argument("--fmin", type=float, default=0.1e9, help="lowest frequency in Hz")
    parser.add_argument("--fmax", type=float, default=20e9, help="highest frequency in Hz")
    args = parser.parse_args(argv)

    return report("stability", lambda: measure(args.file or signoff_file("stability.s2p"), args.fmin, args.fmax))


if __name__ == "__main__":
    sys.exit(main())
