"""Datasheet curves at tt: S-parameters and noise figure of the extracted core, and the schematic compression sweep.

python3 runs/curves.py
"""
import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.compression import measure as measure_compression  # noqa: E402
from measure.figures import MeasureError  # noqa: E402
from measure.noise_figure import noise_figure_db, read_spectrum  # noqa: E402
from measure.stability import read_touchstone, stability_factors  # noqa: E402

CORNER = "tt"
WORK = Path("build/curves")
CONFIG = WORK / "config.toml"
SPARAMETERS = Path("runs/sparameters_tt.csv")
NOISE_FIGURE = Path("runs/noise_figure_tt.csv")
COMPRESSION = Path("runs/compression_schematic_tt.txt")
EXTRACTED = "extracted layout (build/gds/lna_core.gds through signoff's extraction)"

BENCHES = {
    "sparameters": ("runs/curves_sp.spice", "sparameters.s2p"),
    "noise_sweep": ("runs/curves_noise.spice", "noise_in.txt"),
}


class CurveError(Exception):
    pass


def write_config():
    (ROOT / WORK).mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/ennead_front.limits.toml"', "",
             "[[cell]]", 'name = "lna_core"', 'schematic = "cells/lna_core.spice"',
             'layout = "build/gds/lna_core.gds"', 'bench = "sparameters"',
             'reason = "an rf amplifier with no logic"', "",
             "[spice]", 'options = "reltol=1e-4"', ""]
    for name, (deck, _) in BENCHES.items():
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', ""]
    (ROOT / CONFIG).write_text("\n".join(lines))


def simulate(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise CurveError(f"'{' '.join(command)}' exited with {result.returncode}: {tail}")
    return result.stdout


def run_file(out, bench, name):
    path = ROOT / out / "spec" / bench / CORNER / name
    if not path.is_file():
        raise CurveError(f"{path} was not written")
    return path


def corner_temperature():
    limits = tomllib.loads((ROOT / "signoff/ennead_front.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == CORNER:
            return float(corner["temp"])
    raise CurveError(f"corner {CORNER} is not in signoff/ennead_front.limits.toml")


def write_sparameters(path, header):
    freq, s = read_touchstone(str(path))
    mu, mu_prime, _ = stability_factors(s)
    if not (np.all(np.isfinite(mu)) and np.all(np.isfinite(mu_prime))):
        raise CurveError(f"{path}: mu or mu' is not finite")

    with np.errstate(divide="raise"):
        decibels = {name: 20 * np.log10(np.abs(s[:, row, column]))
                    for name, (row, column) in {"s11_db": (0, 0), "s21_db": (1, 0),
                                                "s12_db": (0, 1), "s22_db": (1, 1)}.items()}
    with open(ROOT / SPARAMETERS, "w", newline="", encoding="ascii") as handle:
        handle.write(header + "\n")
        writer = csv.writer(handle)
        writer.writerow(["freq_ghz", *decibels, "mu", "mu_prime"])
        for index, value in enumerate(freq):
            writer.writerow([f"{value / 1e9:.6g}", *(f"{column[index]:.4f}" for column in decibels.values()),
                             f"{mu[index]:.5f}", f"{mu_prime[index]:.5f}"])
    return len(freq)


def write_noise_figure(path, header):
    temp = corner_temperature()
    freqs = [freq for freq, _ in read_spectrum(str(path))]
    with open(ROOT / NOISE_FIGURE, "w", newline="", encoding="ascii") as handle:
        handle.write(header + "\n")
        writer = csv.writer(handle)
        writer.writerow(["freq_ghz", "nf_db"])
        for freq in freqs:
            writer.writerow([f"{freq / 1e9:.6g}", f"{noise_figure_db(str(path), temp, 50.0, freq):.4f}"])
    return len(freqs)


def copy_compression(path, command, output):
    # comment lines only go above the table, so measure.compression still reads the copy
    printed = [line for line in output.splitlines() if line.startswith(f"compression {CORNER}:")]
    if len(printed) != 1:
        raise CurveError(f"'{' '.join(command)}' printed {len(printed)} figure lines for compression at {CORNER}")
    lines = [f"# schematic with estimated wire loads (cells/lna_top_wired.spice) at {CORNER}, the table "
             f"compression.txt copied by python3 runs/curves.py from: {' '.join(command)}",
             f"# {printed[0]}"]
    text = path.read_text(encoding="ascii")
    (ROOT / COMPRESSION).write_text("\n".join(lines) + "\n" + text)
    return measure_compression(str(ROOT / COMPRESSION))


def main():
    write_config()
    curves_out = WORK / "run"
    compression_out = WORK / "compression"
    curves_command = ["signoff", "sim", str(CONFIG), *BENCHES, "--corner", CORNER, "--samples", "0",
                      "-j", "1", "--out", str(curves_out)]
    compression_command = ["signoff", "sim", "signoff/ennead_front.toml", "compression", "--corner", CORNER,
                           "--out", str(compression_out)]

    # two simulations at once: each command runs its ngspice decks one after another
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            curves_run = pool.submit(simulate, curves_command)
            compression_run = pool.submit(simulate, compression_command)
            curves_output = curves_run.result()
            compression_output = compression_run.result()
        print(curves_output.strip())
        print(compression_output.strip())

        source = f"{EXTRACTED} at {CORNER}, from python3 runs/curves.py, which ran: {' '.join(curves_command)}"
        count = write_sparameters(run_file(curves_out, "sparameters", "sparameters.s2p"),
                                  f"# {source} (deck {BENCHES['sparameters'][0]}); mu and mu' from measure.stability")
        print(f"wrote {SPARAMETERS}: {count} frequencies")
        count = write_noise_figure(run_file(curves_out, "noise_sweep", "noise_in.txt"),
                                   f"# {source} (deck {BENCHES['noise_sweep'][0]}); source referred to 290 K "
                                   "by measure.noise_figure")
        print(f"wrote {NOISE_FIGURE}: {count} frequencies")
        figures = copy_compression(run_file(compression_out, "compression", "compression.txt"),
                                   compression_command, compression_output)
        print(f"wrote {COMPRESSION}: " + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()))
    except (CurveError, MeasureError) as err:
        print(f"curves: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
