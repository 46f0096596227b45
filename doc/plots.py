"""Datasheet plots from the recorded runs in runs/ and the drawn core.

python3 doc/plots.py
"""
import csv
import os
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from layout.plot_layout import draw as draw_layout  # noqa: E402
from measure.compression import (incident_amplitude, linear_levels, measure,  # noqa: E402
                                 power_gain_db, read_sweep, watts_to_dbm)
from measure.figures import MeasureError  # noqa: E402

SPARAMETERS = Path("runs/sparameters_tt.csv")
NOISE_FIGURE = Path("runs/noise_figure_tt.csv")
COMPRESSION = Path("runs/compression_schematic_tt.txt")
LIMITS = Path("signoff/ennead_front.limits.toml")
BAND_GHZ = (2.40, 2.4835)
LOAD_OHM = 50.0
SIZE = (6, 4)
DPI = 100


def read_curve(path):
    """Columns of a recorded CSV by name, after its comment line."""
    with open(path, encoding="ascii") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header, data = rows[0], np.array(rows[1:], dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(header)}


def row_limit(limits, name, key):
    for row in limits["spec"]:
        if row["name"] == name:
            return row[key]
    raise MeasureError(f"{LIMITS}: no row {name}")


def save(figure, name):
    path = Path("doc") / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name} ({os.path.getsize(path) // 1024} kB)")


def mark_band(axis):
    axis.axvspan(*BAND_GHZ, color="#f0c040", alpha=0.35, linewidth=0, label="2.40 to 2.4835 GHz")


def plot_sparameters(curve):
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in [("s11_db", "S11"), ("s21_db", "S21"), ("s22_db", "S22"), ("s12_db", "S12")]:
        axis.semilogx(curve["freq_ghz"], curve[name], label=label)
    mark_band(axis)
    axis.set_xlim(0.1, 20)
    axis.set_xlabel("frequency [GHz]")
    axis.set_ylabel("magnitude [dB]")
    axis.set_title("S-parameters, extracted layout, tt", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    save(figure, "sparameters.png")


def plot_noise_figure(curve, limit):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(curve["freq_ghz"], curve["nf_db"], marker="o", markersize=2, label="NF")
    axis.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    mark_band(axis)
    axis.set_xlim(curve["freq_ghz"][0], curve["freq_ghz"][-1])
    axis.set_ylim(0, limit + 0.5)
    axis.set_xlabel("frequency [GHz]")
    axis.set_ylabel("noise figure [dB]")
    axis.set_title("Noise figure (source at 290 K), extracted layout, tt", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, "noise_figure.png")


def plot_stability(curve, limit):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(curve["freq_ghz"], curve["mu"], label="mu (load side)")
    axis.semilogx(curve["freq_ghz"], curve["mu_prime"], label="mu' (source side)")
    axis.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g}")
    mark_band(axis)
    axis.set_xlim(0.1, 20)
    axis.set_ylim(1.0, None)
    axis.set_xlabel("frequency [GHz]")
    axis.set_ylabel("stability factor")
    axis.set_title("Stability factors mu and mu', extracted layout, tt", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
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
        limits = tomllib.loads(LIMITS.read_text())
        sparameters = read_curve(SPARAMETERS)
        noise = read_curve(NOISE_FIGURE)
        plot_sparameters(sparameters)
        plot_noise_figure(noise, row_limit(limits, "nf", "max"))
        plot_stability(sparameters, row_limit(limits, "mu", "min"))
        plot_compression(COMPRESSION)
    except (OSError, ValueError, MeasureError) as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1

    draw_layout()
    return 0


if __name__ == "__main__":
    sys.exit(main())
