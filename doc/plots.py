"""Datasheet plots from the recorded runs in runs/ and the drawn macro.

python3 doc/plots.py
"""
import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from layout.plot_layout import CORE, MACRO, draw as draw_layout  # noqa: E402
from measure.compression import (incident_amplitude, linear_levels, measure,  # noqa: E402
                                 power_gain_db, read_sweep, watts_to_dbm)
from measure.figures import MeasureError  # noqa: E402
from measure.touchstone import configuration  # noqa: E402

MODES = {"high": "high gain", "low": "low gain"}
COLOURS = {"high": "#1f5fb4", "low": "#d0601c"}
CONFIG = Path("signoff/ennead_front.toml")
COMPRESSION = Path("runs/compression_schematic_tt.txt")
NETLISTS = "configured netlists (extracted core and gain switch), tt"
SPARAMETER_COLUMNS = ("freq_ghz", "s11_db", "s21_db", "s12_db", "s22_db", "mu", "mu_prime")
NOISE_COLUMNS = ("freq_ghz", "nf_db")
BAND_GHZ = (2.40, 2.4835)
LOAD_OHM = 50.0
SIZE = (6, 4)
DPI = 100
COLOURS_KEPT = 128


def sparameters_record(mode):
    return Path(f"runs/sparameters_tt_{mode}.csv")


def noise_record(mode):
    return Path(f"runs/noise_figure_tt_{mode}.csv")


def read_curve(path, columns):
    """Columns of a recorded CSV by name, after its comment lines."""
    try:
        with open(path, encoding="ascii", newline="") as handle:
            rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = rows[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: data row {number - 1} holds {len(row)} values, the header {len(header)}")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as err:
        raise MeasureError(f"{path}: {err}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, header.index("freq_ghz")]) <= 0):
        raise MeasureError(f"{path}: frequencies are not strictly increasing")
    return {name: data[:, index] for index, name in enumerate(header)}


def row_limit(rows, name, key):
    for row in rows:
        if row["name"] == name:
            if key not in row:
                raise MeasureError(f"{CONFIG}: row {name} has no {key}")
            return row[key]
    raise MeasureError(f"{CONFIG}: no row {name}")


def save(figure, name):
    path = Path("doc") / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    with Image.open(path) as picture:
        reduced = picture.convert("RGB").quantize(COLOURS_KEPT)
    reduced.save(path, optimize=True)
    print(f"wrote doc/{name} ({os.path.getsize(path) // 1024} kB)")


def mark_band(axis):
    axis.axvspan(*BAND_GHZ, color="#f0c040", alpha=0.35, linewidth=0, label="2.40 to 2.4835 GHz")


def plot_sparameters(curves):
    figure, axes = plt.subplots(2, 1, figsize=(6, 6.4), sharex=True)
    for axis, (mode, words) in zip(axes, MODES.items()):
        curve = curves[mode]
        # S12 is dashed because in low gain the bypass is passive and S12 lies on S21
        for name, label, style in [("s11_db", "S11", "-"), ("s21_db", "S21", "-"), ("s22_db", "S22", "-"),
                                   ("s12_db", "S12", "--")]:
            axis.semilogx(curve["freq_ghz"], curve[name], linestyle=style, label=label)
        mark_band(axis)
        axis.set_xlim(0.1, 20)
        axis.set_ylabel("magnitude [dB]")
        axis.set_title(words, fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7, loc="best", ncol=2)
    axes[-1].set_xlabel("frequency [GHz]")
    figure.suptitle(f"S-parameters\n{NETLISTS}", fontsize=10)
    save(figure, "sparameters.png")


def plot_noise_figure(curves, limits):
    figure, axis = plt.subplots(figsize=SIZE)
    for mode, words in MODES.items():
        curve = curves[mode]
        axis.plot(curve["freq_ghz"], curve["nf_db"], marker="o", markersize=2, color=COLOURS[mode],
                  label=f"NF, {words}")
        axis.axhline(limits[mode], color=COLOURS[mode], linestyle="--", linewidth=1,
                     label=f"limit {limits[mode]:g} dB, {words}")
    mark_band(axis)
    axis.set_xlim(curves["high"]["freq_ghz"][0], curves["high"]["freq_ghz"][-1])
    axis.set_ylim(0, max(limits.values()) + 3)
    axis.set_xlabel("frequency [GHz]")
    axis.set_ylabel("noise figure [dB]")
    axis.set_title(f"Noise figure (source at 290 K)\n{NETLISTS}", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper center", ncol=2)
    save(figure, "noise_figure.png")


def plot_stability(curves, limits):
    figure, axis = plt.subplots(figsize=SIZE)
    for mode, words in MODES.items():
        curve = curves[mode]
        axis.semilogx(curve["freq_ghz"], curve["mu"], color=COLOURS[mode], label=f"mu (load side), {words}")
        axis.semilogx(curve["freq_ghz"], curve["mu_prime"], color=COLOURS[mode], linestyle="-.",
                      label=f"mu' (source side), {words}")
    for limit in sorted(set(limits.values())):
        axis.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g}")
    mark_band(axis)
    axis.set_xlim(0.1, 20)
    axis.set_ylim(1.0, None)
    axis.set_xlabel("frequency [GHz]")
    axis.set_ylabel("stability factor")
    axis.set_title(f"Stability factors mu and mu'\n{NETLISTS}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    save(figure, "stability.png")


def plot_compression(path):
    pin, vout, _ = read_sweep(str(path))
    figures = measure(str(path), LOAD_OHM)
    a1, a3, iip3, p1db = figures["a1"], figures["a3"], figures["iip3_fit_dbm"], figures["p1db_dbm"]

    def output_dbm(amplitude):
        return watts_to_dbm(amplitude ** 2 / (2 * LOAD_OHM))

    # the fit covers the levels below 1 dB compression, and its lines run on to the intercept
    gain = power_gain_db(pin, vout, LOAD_OHM)
    fitted_levels = linear_levels(gain[0] - gain)
    sweep = np.linspace(pin[0], pin[fitted_levels - 1], 200)
    lines = np.linspace(pin[0], iip3 + 3, 200)
    fitted = a1 * incident_amplitude(sweep) + 0.75 * a3 * incident_amplitude(sweep) ** 3
    linear = output_dbm(a1 * incident_amplitude(lines))
    third = output_dbm(0.75 * abs(a3) * incident_amplitude(lines) ** 3)
    oip3 = float(output_dbm(a1 * incident_amplitude(iip3)))

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(pin, output_dbm(vout), "o", markersize=4, label="simulated")
    axis.plot(sweep, output_dbm(fitted), label=f"cubic fit, {fitted_levels} levels")
    axis.plot(lines, linear, "--", linewidth=1, label="small-signal line (a1 of the fit)")
    axis.plot(lines, third, "--", linewidth=1, label="third-order product of the fit")
    axis.plot([iip3], [oip3], "k^", markersize=6)
    axis.axvline(iip3, color="black", linestyle=":", linewidth=0.8)
    axis.annotate(f"IIP3 {iip3:.2f} dBm", (iip3, oip3), xytext=(-92, 4), textcoords="offset points",
                  fontsize=8, backgroundcolor="white")
    axis.axvline(p1db, color="grey", linestyle=":", linewidth=0.8)
    axis.annotate(f"P1dB {p1db:.2f} dBm", (p1db, float(np.interp(p1db, pin, output_dbm(vout)))),
                  xytext=(6, -24), textcoords="offset points", fontsize=8, backgroundcolor="white")
    axis.set_xlim(pin[0], iip3 + 3)
    axis.set_ylim(oip3 - 70, oip3 + 8)
    axis.set_xlabel("input power [dBm]")
    axis.set_ylabel("output power at 2.44 GHz [dBm]")
    axis.set_title("Compression at 2.44 GHz, schematic with estimated wire loads, tt", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, "compression.png")


def main():
    os.chdir(ROOT)
    try:
        rows = configuration(CONFIG)["rows"]
        sparameters = {mode: read_curve(sparameters_record(mode), SPARAMETER_COLUMNS) for mode in MODES}
        noise = {mode: read_curve(noise_record(mode), NOISE_COLUMNS) for mode in MODES}
        plot_sparameters(sparameters)
        plot_noise_figure(noise, {"high": row_limit(rows, "nf", "max"), "low": row_limit(rows, "nf_low", "max")})
        plot_stability(sparameters, {"high": row_limit(rows, "mu", "min"), "low": row_limit(rows, "mu_low", "min")})
        plot_compression(COMPRESSION)
    except (OSError, ValueError, MeasureError) as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1

    for source, target in (MACRO, CORE):
        draw_layout(source, target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
