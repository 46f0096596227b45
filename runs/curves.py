"""Datasheet curves at tt in both modes on the configured netlists, and the schematic compression sweep.

python3 runs/curves.py
"""
import csv
import json
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from layout.reduce_extraction import HASH_LINE, ReductionError, drawing_hash  # noqa: E402
from measure.compression import measure as measure_compression  # noqa: E402
from measure.figures import MeasureError  # noqa: E402
from measure.noise_figure import noise_figure_db, read_spectrum  # noqa: E402
from measure.stability import read_touchstone, stability_factors  # noqa: E402
from measure import touchstone  # noqa: E402

CORNER = "tt"
MODES = ("high", "low")
SOURCE_CONFIG = Path("signoff/ennead_front.toml")
WORK = Path("build/curves")
CONFIG = WORK / "config.toml"
TOUCHSTONE = Path("build/touchstone")
COMPRESSION = Path("runs/compression_schematic_tt.txt")
CENTRE_HZ = 2.44e9
SPAN_HZ = (0.1e9, 20e9)
GRID_TOLERANCE_HZ = 1.0
SOURCE_OHM = 50.0

# every third point of the 20 MHz grid, counted from 2.44 GHz so that the centre stays in the record
STEP = 3

NOISE_BENCHES = {
    "high": ("noise_sweep", "runs/curves_noise.spice"),
    "low": ("noise_sweep_low", "runs/curves_noise_low.spice"),
}


class CurveError(Exception):
    pass


def sparameters_record(mode):
    return Path(f"runs/sparameters_{CORNER}_{mode}.csv")


def noise_record(mode):
    return Path(f"runs/noise_figure_{CORNER}_{mode}.csv")


# configuration

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise CurveError(f"{SOURCE_CONFIG}: cannot copy the value {value!r}")


def table_lines(header, table):
    return [header, *(f"{key} = {toml_value(value)}" for key, value in table.items()), ""]


def write_config(root=ROOT):
    """The configured cells of signoff/ennead_front.toml, copied as they are, with the noise sweeps."""
    try:
        source = tomllib.loads((root / SOURCE_CONFIG).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CurveError(f"cannot read {SOURCE_CONFIG}: {err}") from None
    cells = source.get("cell", [])
    if not cells:
        raise CurveError(f"{SOURCE_CONFIG}: no [[cell]]")

    # a cell's bench must exist in the configuration, though only the sweeps run
    named = {cell["bench"] for cell in cells if "bench" in cell}
    benches = [bench for bench in source.get("bench", []) if bench["name"] in named]
    benches += [{"name": name, "deck": deck} for name, deck in NOISE_BENCHES.values()]

    lines = [f"include = {toml_value(source['include'])}", ""]
    for cell in cells:
        lines += table_lines("[[cell]]", cell)
    if "spice" in source:
        lines += table_lines("[spice]", source["spice"])
    for bench in benches:
        lines += table_lines("[[bench]]", bench)
    text = "\n".join(lines)

    written = tomllib.loads(text)
    if written["cell"] != cells or written.get("spice") != source.get("spice"):
        raise CurveError(f"{CONFIG}: its cells or spice options differ from {SOURCE_CONFIG}'s")
    (root / WORK).mkdir(parents=True, exist_ok=True)
    (root / CONFIG).write_text(text, encoding="utf-8")
    return cells


def netlist_words(cells):
    words = []
    for cell in cells:
        if "extracted" in cell:
            words.append(f"{cell['name']} from {cell['extracted']}")
        else:
            words.append(f"{cell['name']} from signoff's extraction of {cell['layout']}")
    return ", ".join(words)


# touchstone files of make touchstone

def read_touchstone_file(path, mode, cells, root=ROOT):
    """Frequencies, S and the command of one file, after checking its corner, mode and drawings."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing (make touchstone)")
    try:
        if touchstone.labelled(path) != (CORNER, mode):
            raise CurveError(f"{path}: its comment lines name {' '.join(touchstone.labelled(path))}, "
                             f"not {CORNER} {mode}")
        comments = [line[1:].strip() for line in path.read_text(encoding="latin-1").splitlines()
                    if line.startswith("!")]

        for cell in cells:
            name = cell["name"]
            found = [index for index, line in enumerate(comments) if line.startswith(f"{name}: ")]
            if len(found) != 1 or found[0] + 1 == len(comments):
                raise CurveError(f"{path}: {len(found)} netlist lines of {name}, 1 expected")
            if "extracted" in cell and not comments[found[0]].startswith(f"{name}: {cell['extracted']},"):
                raise CurveError(f"{path}: {name} was not simulated from {cell['extracted']}")
            stamp = HASH_LINE.fullmatch(comments[found[0] + 1])
            if not stamp or stamp[1] != cell.get("layout"):
                raise CurveError(f"{path}: no hash of {cell.get('layout')} below the netlist line of {name}")
            if drawing_hash(root / stamp[1]) != stamp[2]:
                raise CurveError(f"{path} was simulated from another {stamp[1]} (make touchstone)")

        commands = [line.split(":", 1)[1].strip() for line in comments if line.startswith("command:")]
        if len(commands) != 1 or not commands[0]:
            raise CurveError(f"{path}: {len(commands)} command lines, 1 expected")
        freq, s = read_touchstone(str(path))
    except (MeasureError, ReductionError) as err:
        raise CurveError(str(err)) from None

    if abs(freq[0] - SPAN_HZ[0]) > GRID_TOLERANCE_HZ or abs(freq[-1] - SPAN_HZ[1]) > GRID_TOLERANCE_HZ:
        raise CurveError(f"{path}: spans {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz, "
                         f"{SPAN_HZ[0] / 1e9:g} to {SPAN_HZ[1] / 1e9:g} expected")
    return freq, s, commands[0]


def kept_points(freq):
    centre = int(np.argmin(np.abs(freq - CENTRE_HZ)))
    if abs(freq[centre] - CENTRE_HZ) > GRID_TOLERANCE_HZ:
        raise CurveError(f"no point at {CENTRE_HZ / 1e9:g} GHz, nearest {freq[centre] / 1e9:g} GHz")
    kept = [index for index in range(len(freq)) if (index - centre) % STEP == 0]
    ends = {0, len(freq) - 1}
    return centre, sorted(set(kept) | ends)


def sparameter_curves(freq, s):
    mu, mu_prime, _ = stability_factors(s)
    if not (np.all(np.isfinite(mu)) and np.all(np.isfinite(mu_prime))):
        raise CurveError("mu or mu' is not finite")
    magnitude = np.abs(s)
    if np.any(magnitude == 0):
        raise CurveError("an S-parameter is 0, so it has no value in dB")
    decibels = {name: 20 * np.log10(magnitude[:, row, column])
                for name, (row, column) in {"s11_db": (0, 0), "s21_db": (1, 0),
                                            "s12_db": (0, 1), "s22_db": (1, 1)}.items()}
    return {**decibels, "mu": mu, "mu_prime": mu_prime}


def write_sparameters(target, freq, s, header):
    """Writes every STEP-th point of one mode and returns its figures over every point."""
    curves = sparameter_curves(freq, s)
    centre, kept = kept_points(freq)
    with open(target, "w", newline="", encoding="ascii") as handle:
        handle.write(header + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["freq_ghz", *curves])
        for index in kept:
            writer.writerow([f"{freq[index] / 1e9:.6g}",
                             *(f"{curves[name][index]:.4f}" for name in ("s11_db", "s21_db", "s12_db", "s22_db")),
                             f"{curves['mu'][index]:.5f}", f"{curves['mu_prime'][index]:.5f}"])

    least = {name: int(np.argmin(curves[name])) for name in ("mu", "mu_prime")}
    return {"rows": len(kept), "s21_db": float(curves["s21_db"][centre]),
            **{name: (float(curves[name][index]), float(freq[index])) for name, index in least.items()}}


# noise sweeps

def typical_corner(root=ROOT):
    try:
        corners = touchstone.configuration(SOURCE_CONFIG, root)["corners"]
    except MeasureError as err:
        raise CurveError(str(err)) from None
    if CORNER not in corners:
        raise CurveError(f"corner {CORNER} is not in {SOURCE_CONFIG}")
    return corners[CORNER]


def write_noise_figure(run, target, cells, header, root=ROOT):
    """Checks that the run was at tt on the configured netlists, writes its NF and returns NF at 2.44 GHz."""
    corner = typical_corner(root)
    try:
        touchstone.check_corner(run / "run.sp", corner)
        touchstone.netlist_lines(run / "cells.spice", cells, root)
        spectrum = str(run / "noise_in.txt")
        figures = [(freq, noise_figure_db(spectrum, corner["temp"], SOURCE_OHM, freq))
                   for freq, _ in read_spectrum(spectrum)]
        centre = noise_figure_db(spectrum, corner["temp"], SOURCE_OHM, CENTRE_HZ)
    except (MeasureError, ReductionError) as err:
        raise CurveError(str(err)) from None

    with open(target, "w", newline="", encoding="ascii") as handle:
        handle.write(header + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["freq_ghz", "nf_db"])
        writer.writerows([f"{freq / 1e9:.6g}", f"{value:.4f}"] for freq, value in figures)
    return centre


# runs

def simulate(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise CurveError(f"'{' '.join(command)}' exited with {result.returncode}: {tail}")
    return result.stdout


def run_folder(out, bench):
    path = ROOT / out / "spec" / bench / CORNER
    if not path.is_dir():
        raise CurveError(f"{path} was not written")
    return path


def copy_compression(path, command, output):
    # comment lines only go above the table, so measure.compression still reads the copy
    printed = [line for line in output.splitlines() if line.startswith(f"compression {CORNER}:")]
    if len(printed) != 1:
        raise CurveError(f"'{' '.join(command)}' printed {len(printed)} figure lines for compression at {CORNER}")
    if not path.is_file():
        raise CurveError(f"{path} was not written")
    lines = [f"# generated by runs/curves.py (make curves), which copied the table compression.txt of the schematic "
             f"with estimated wire loads (cells/lna_top_wired.spice) at {CORNER} from: {' '.join(command)}",
             f"# {printed[0]}"]
    text = path.read_text(encoding="ascii")
    (ROOT / COMPRESSION).write_text("\n".join(lines) + "\n" + text)
    return measure_compression(str(ROOT / COMPRESSION))


def main():
    noise_out = WORK / "run"
    compression_out = WORK / "compression"
    noise_command = ["signoff", "sim", str(CONFIG), *(bench for bench, _ in NOISE_BENCHES.values()),
                     "--corner", CORNER, "--samples", "0", "-j", "1", "--out", str(noise_out)]
    compression_command = ["signoff", "sim", str(SOURCE_CONFIG), "compression", "--corner", CORNER,
                           "--out", str(compression_out)]

    try:
        cells = write_config()
        netlists = netlist_words(cells)
        files = {mode: ROOT / TOUCHSTONE / touchstone.file_name(CORNER, mode) for mode in MODES}
        sweeps = {mode: read_touchstone_file(path, mode, cells) for mode, path in files.items()}
        sp_bench = touchstone.read_sp_figures(ROOT / TOUCHSTONE / touchstone.FIGURES_FILE)

        # two simulations at once: each command runs its ngspice decks one after another
        with ThreadPoolExecutor(max_workers=2) as pool:
            noise_run = pool.submit(simulate, noise_command)
            compression_run = pool.submit(simulate, compression_command)
            noise_output = noise_run.result()
            compression_output = compression_run.result()
        print(noise_output.strip())
        print(compression_output.strip())

        for mode in MODES:
            freq, s, command = sweeps[mode]
            header = (f"# generated by runs/curves.py (make curves) from the extracted layout, configured netlists of "
                      f"{SOURCE_CONFIG} ({netlists}), at {CORNER} in {mode} gain: one point in {STEP} of "
                      f"{TOUCHSTONE / files[mode].name}, which make touchstone wrote from: {command}. "
                      "mu and mu' by measure.stability")
            figures = write_sparameters(ROOT / sparameters_record(mode), freq, s, header)
            if (CORNER, mode) not in sp_bench:
                raise CurveError(f"{TOUCHSTONE / touchstone.FIGURES_FILE}: no S21 for {CORNER} {mode}")
            print(f"wrote {sparameters_record(mode)}: {figures['rows']} of {len(freq)} frequencies, "
                  f"S21 at 2.44 GHz {figures['s21_db']:.3f} dB (sp bench {sp_bench[CORNER, mode]:.3f} dB), "
                  f"least mu {figures['mu'][0]:.4f} at {figures['mu'][1] / 1e9:g} GHz, "
                  f"least mu' {figures['mu_prime'][0]:.4f} at {figures['mu_prime'][1] / 1e9:g} GHz")

        for mode, (bench, deck) in NOISE_BENCHES.items():
            header = (f"# generated by runs/curves.py (make curves) from the extracted layout, configured netlists of "
                      f"{SOURCE_CONFIG} ({netlists}), at {CORNER} in {mode} gain: deck {deck} run by "
                      f"{' '.join(noise_command)}. Source referred to 290 K by measure.noise_figure")
            value = write_noise_figure(run_folder(noise_out, bench), ROOT / noise_record(mode), cells, header)
            print(f"wrote {noise_record(mode)}: NF at 2.44 GHz {value:.3f} dB")

        figures = copy_compression(run_folder(compression_out, "compression") / "compression.txt",
                                   compression_command, compression_output)
        print(f"wrote {COMPRESSION}: " + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()))
    except (CurveError, MeasureError) as err:
        print(f"curves: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
