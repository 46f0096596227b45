import argparse
import math
import re
import sys
import warnings

import numpy as np
import skrf

from measure.figures import MeasureError, finite_figures, report, signoff_file

RANGE_TOLERANCE = 0.01
REFERENCE_OHM = 50.0


def check_rows(path, lines):
    """Row checks for a version 1 file, which skrf does not make.

    skrf pools the numbers of every data line and cuts them into rows by
    count, so a short row and a long row can cancel, and it reads every row
    after a fall in frequency as noise data.
    """
    option_line = False
    last_freq = None
    noise = False
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        text = line.split("!", 1)[0].strip()
        if not text:
            continue

        if text.startswith("["):
            return
        if text.startswith("#"):
            option_line = True
            continue
        if not option_line:
            raise MeasureError(f"{where}: data before the '#' option line")

        try:
            values = [float(field) for field in text.split()]
        except ValueError:
            raise MeasureError(f"{where}: non-numeric value in {text!r}") from None

        # a 2-port file may end in a noise block of 5 values a row
        if last_freq is not None and values[0] < last_freq and not noise:
            if len(values) != 5:
                raise MeasureError(f"{where}: frequencies are not strictly increasing")
            noise = True
        expected = 5 if noise else 9
        if len(values) != expected:
            what = "noise row holds 5" if noise else "2-port row holds 9 (frequency and S11, S21, S12, S22 as pairs)"
            raise MeasureError(f"{where}: {len(values)} values, a {what}")
        last_freq = values[0]

    if not option_line:
        raise MeasureError(f"{path}: no '#' option line")


def read_touchstone(path):
    """Frequencies in Hz and S as an (n, 2, 2) array from a 2-port Touchstone file."""
    match = re.search(r"\.s(\d+)p$", path, re.IGNORECASE)
    if match and int(match.group(1)) != 2:
        raise MeasureError(f"{path}: {match.group(1)}-port file, 2-port expected")
    if not match and not path.lower().endswith(".ts"):
        raise MeasureError(f"{path}: name ends in neither .s2p nor .ts (Touchstone 2)")

    try:
        with open(path, encoding="latin-1") as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    check_rows(path, lines)

    # read_touchstone, because Network(path) tries to unpickle the file first
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network()
            network.read_touchstone(path)
    except (ValueError, KeyError, IndexError) as err:
        detail = str(err).strip().splitlines()[0] if str(err).strip() else type(err).__name__
        raise MeasureError(f"{path}: not a readable Touchstone file ({detail})") from None

    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports}-port data, 2-port expected")
    if len(network.f) == 0:
        raise MeasureError(f"{path}: no data rows")
    reference = network.z0[network.z0 != REFERENCE_OHM]
    if reference.size:
        value = reference[0].real if reference[0].imag == 0 else reference[0]
        raise MeasureError(f"{path}: reference impedance {value:g} ohm, 50 ohm expected")

    freq = network.f
    s = network.s
    bad = ~np.isfinite(freq) | ~np.all(np.isfinite(s), axis=(1, 2))
    if np.any(bad):
        raise MeasureError(f"{path}: non-finite value at {freq[bad][0] / 1e9:g} GHz")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies are not strictly increasing")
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
    }

    # K is infinite where S12 S21 = 0, while mu and mu' stay defined there,
    # so K is reported over the frequencies where it is finite, if any
    finite_k = k_factor[np.isfinite(k_factor)]
    if finite_k.size:
        figures["k_factor_min"] = float(np.min(finite_k))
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
