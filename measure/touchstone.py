import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from layout.reduce_extraction import HASH_LINE, ReductionError, drawing_hash, subcircuits
from measure.figures import MeasureError, parse_number
from measure.stability import read_touchstone

BENCH = "touchstone"
SP_BENCH = "sp"
MODES = {"high": "s21_db", "low": "s21_low_db"}
MODE_WORDS = {"high": "pin gain at vdd, en at vdd", "low": "pin gain at ground, en at vdd"}
CENTRE_HZ = 2.44e9
GRID_TOLERANCE_HZ = 1.0
FIGURES_FILE = "sp_figures.csv"
PASSIVES = ("res", "cap", "hbt")
KIT_LIBRARIES = {"cornerMOShv.lib": "process", "cornerRES.lib": "res", "cornerCAP.lib": "cap",
                 "cornerHBT.lib": "hbt"}
EXTRACTION = re.compile(r"\*\s+(\S+), extracted by (Magic|the project)\s*")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def file_name(corner, mode):
    return f"ennead_front_{corner}_{mode}.s2p"


def shown(path, root):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


# configuration

def read_toml(path, root, seen=()):
    """A signoff configuration with its included files, whose tables add up."""
    path = Path(path)
    if path.resolve() in seen:
        raise MeasureError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None

    included = table.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        part = read_toml(Path(root) / name, root, seen + (path.resolve(),))
        for key, value in part.items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in table.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def configuration(path, root="."):
    """Corners, cells and benches of a configuration whose paths are relative to root."""
    table = read_toml(Path(root) / path, root)
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = {"name": entry["name"], "process": entry["process"],
                      "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
        except (KeyError, TypeError, ValueError) as err:
            raise MeasureError(f"{path}: corner {entry.get('name', '?')} lacks {err}") from None
        corner |= {part: entry.get(part, "typ") for part in PASSIVES}
        if corner["name"] in corners:
            raise MeasureError(f"{path}: corner {corner['name']} is given twice")
        corners[corner["name"]] = corner
    if not corners:
        raise MeasureError(f"{path}: no corners")
    benches = {entry["name"]: entry for entry in table.get("bench", [])}
    for name in (BENCH, SP_BENCH):
        if name not in benches:
            raise MeasureError(f"{path}: no [[bench]] named {name}")
    return {"corners": corners, "cells": table.get("cell", []), "benches": benches,
            "rows": table.get("spec", [])}


# one run of the touchstone bench

def deck_corner(deck):
    """Process, passives, vdd and temperature as a run deck of signoff sets them."""
    try:
        lines = Path(deck).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {deck}: {err}") from None

    found = {}
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            library = Path(words[1]).name
            if library in KIT_LIBRARIES:
                found[KIT_LIBRARIES[library]] = words[2].split("_", 1)[-1]
        elif len(words) == 2 and words[0].lower() == ".temp":
            found["temp"] = parse_number(words[1], f"{deck}: .temp")
        elif words and words[0].lower() == ".param" and len(words) == 2 and words[1].lower().startswith("vdd="):
            # signoff repeats the corner's vdd after the deck's own, and the last one counts
            found["vdd"] = parse_number(words[1].split("=", 1)[1], f"{deck}: vdd")
    missing = [part for part in ("process", *PASSIVES, "vdd", "temp") if part not in found]
    if missing:
        raise MeasureError(f"{deck}: no {', '.join(missing)} of the corner")
    return found


def check_corner(deck, corner):
    found = deck_corner(deck)
    for part, value in found.items():
        expected = corner[part]
        same = math.isclose(value, expected, abs_tol=1e-9) if isinstance(value, float) else value == expected
        if not same:
            raise MeasureError(f"{deck}: {part} {value}, corner {corner['name']} has {expected}")
    return found


def ports(deck):
    """Port numbers with their nodes and reference impedances."""
    found = {}
    for line in Path(deck).read_text(encoding="utf-8").splitlines():
        match = re.match(r"(?i)^v\S*\s+(\S+)\s+\S+\s.*\bportnum\s+(\d+)\s+z0\s+(\S+)", line)
        if match:
            found[int(match[2])] = (match[1], parse_number(match[3], f"{deck}: z0 of port {match[2]}"))
    if sorted(found) != [1, 2]:
        raise MeasureError(f"{deck}: ports {sorted(found) or 'none'}, 1 and 2 expected")
    if any(impedance != 50 for _, impedance in found.values()):
        raise MeasureError(f"{deck}: port impedances {[found[1][1], found[2][1]]} ohm, 50 ohm expected")
    return found


def netlist_lines(cells_file, cells, root):
    """Where each cell's netlist in a run came from, with the hash of its drawing."""
    try:
        text = Path(cells_file).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {cells_file}: {err}") from None
    sources = dict(match.groups() for match in map(EXTRACTION.fullmatch, text.splitlines()) if match)

    lines = []
    for cell in cells:
        name = cell["name"]
        source = sources.get(name)
        try:
            if source == "the project":
                if "extracted" not in cell:
                    raise MeasureError(f"{cells_file}: {name} came from a netlist of the project, and the configuration names none")
                netlist = Path(root) / cell["extracted"]
                if subcircuits(netlist).get(name.lower()) != subcircuits(cells_file).get(name.lower()):
                    raise MeasureError(f"{name} in {cells_file} is not the one in {netlist}")
                stamps = [line.strip() for line in netlist.read_text(encoding="ascii").splitlines()
                          if HASH_LINE.fullmatch(line)]
                if len(stamps) != 1:
                    raise MeasureError(f"{netlist}: {len(stamps)} '* gds PATH sha256 HASH, dates zeroed' lines, 1 expected")
                gds, recorded = HASH_LINE.fullmatch(stamps[0]).groups()
                if drawing_hash(Path(root) / gds) != recorded:
                    raise MeasureError(f"{netlist} was reduced from another {gds}")
                lines += [f"{name}: {shown(netlist, root)}, reduced from Magic's extraction", f"  {stamps[0]}"]
            elif source == "Magic":
                if "layout" not in cell:
                    raise MeasureError(f"{cells_file}: {name} was extracted, and the configuration names no layout")
                gds = Path(root) / cell["layout"]
                lines.append(f"{name}: signoff's own Magic extraction of {shown(gds, root)}, "
                             f"as simulated in {shown(cells_file, root)}")
                lines.append(f"  * gds {shown(gds, root)} sha256 {drawing_hash(gds)}, dates zeroed")
            else:
                raise MeasureError(f"{cells_file}: {name} was not simulated from an extraction")
        except ReductionError as err:
            raise MeasureError(str(err)) from None
    return lines


def included(deck, root, skipped):
    """Files that a deck includes, in order, below it."""
    found = []

    def walk(path):
        try:
            lines = path.read_text(encoding="utf-8").splitlines()
        except (OSError, UnicodeDecodeError) as err:
            raise MeasureError(f"cannot read {path}: {err}") from None
        for line in lines:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                name = words[1].strip("\"'").replace("$ROOT", str(Path(root).resolve()))
                child = (path.parent / name).resolve()
                if child in skipped or child in found:
                    continue
                found.append(child)
                walk(child)

    walk(Path(deck).resolve())
    return [shown(path, root) for path in found]


def header(run, corner, mode, config, root, command):
    deck = run / "run.sp"
    source = run / f"touchstone_{mode}.s2p"
    found = check_corner(deck, corner)
    port = ports(deck)
    bench_deck = Path(root) / config["benches"][BENCH]["deck"]
    schematics = {(Path(root) / cell["schematic"]).resolve() for cell in config["cells"] if "schematic" in cell}

    lines = [f"generated by measure/touchstone.py (make touchstone) from {shown(source, root)}",
             f"ennead_front macro, port 1 {port[1][0]}, port 2 {port[2][0]}, reference impedance 50 ohm",
             f"corner {corner['name']}: process {found['process']}, vdd {found['vdd']:g} V, "
             f"temp {found['temp']:g} C, res {found['res']}, cap {found['cap']}, hbt {found['hbt']}",
             f"mode {mode}: {MODE_WORDS[mode]}",
             *netlist_lines(run / "cells.spice", config["cells"], root),
             f"top level: {shown(bench_deck, root)} and the files it includes",
             *(f"  {path}" for path in included(bench_deck, root, schematics)),
             f"command: {command}"]
    return [f"! {line}" for line in lines]


def write_file(source, target, lines):
    read_touchstone(str(source))
    text = Path(source).read_text(encoding="latin-1")
    Path(target).write_text("\n".join(lines) + "\n" + text, encoding="latin-1")


# figures of the sp bench

def sp_figures(log):
    """S21 at 2.44 GHz in each mode, as one run of the sp bench printed it."""
    try:
        lines = Path(log).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as err:
        raise MeasureError(f"cannot read {log}: {err}") from None
    values = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match and match[1] in MODES.values():
            values.setdefault(match[1], []).append(parse_number(match[2], f"{log}: {match[1]}"))
    figures = {}
    for mode, name in MODES.items():
        found = values.get(name, [])
        if len(found) != 1:
            raise MeasureError(f"{log}: {name} printed {len(found)} times, once expected")
        figures[mode] = found[0]
    return figures


def read_sp_figures(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    rows = [(number, next(csv.reader([line]))) for number, line in enumerate(lines, start=1)
            if line.strip() and not line.startswith("#")]
    if not rows or rows[0][1] != ["corner", "mode", "s21_db"]:
        raise MeasureError(f"{path}: header is not corner,mode,s21_db")

    figures = {}
    for number, row in rows[1:]:
        where = f"{path}:{number}"
        if len(row) != 3 or row[1] not in MODES:
            raise MeasureError(f"{where}: {','.join(row)!r} is not corner, mode (high or low) and S21")
        if (row[0], row[1]) in figures:
            raise MeasureError(f"{where}: {row[0]} {row[1]} is given twice")
        figures[row[0], row[1]] = parse_number(row[2], f"{where}: S21")
    return figures


# reading the files back

def s21_db_at(path, frequency=CENTRE_HZ):
    freq, s = read_touchstone(str(path))
    index = int(np.argmin(np.abs(freq - frequency)))
    if abs(freq[index] - frequency) > GRID_TOLERANCE_HZ:
        raise MeasureError(f"{path}: no point at {frequency / 1e9:g} GHz, nearest {freq[index] / 1e9:g} GHz")
    magnitude = abs(s[index, 1, 0])
    if magnitude == 0:
        raise MeasureError(f"{path}: S21 is 0 at {frequency / 1e9:g} GHz")
    return 20 * math.log10(magnitude)


def labelled(path):
    """Corner and mode named in a file's own comment lines."""
    text = Path(path).read_text(encoding="latin-1")
    corners = re.findall(r"(?m)^! corner (\S+):", text)
    modes = re.findall(r"(?m)^! mode (\S+):", text)
    if len(corners) != 1 or len(modes) != 1:
        raise MeasureError(f"{path}: {len(corners)} corner and {len(modes)} mode lines, one of each expected")
    return corners[0], modes[0]


def compare(folder, corners):
    """(corner, mode, S21 of the file, S21 of the sp bench) at 2.44 GHz for every corner and mode."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing (make touchstone)")
    figures = read_sp_figures(folder / FIGURES_FILE)
    expected = {file_name(corner, mode): (corner, mode) for corner in corners for mode in MODES}
    extra = sorted(path.name for path in folder.glob("*.s2p") if path.name not in expected)
    if extra:
        raise MeasureError(f"{folder}: {', '.join(extra)} belong to no corner and mode of the configuration")
    unused = sorted(f"{corner} {mode}" for corner, mode in figures if file_name(corner, mode) not in expected)
    if unused:
        raise MeasureError(f"{folder / FIGURES_FILE}: {', '.join(unused)} belong to no corner of the configuration")

    rows = []
    for name, (corner, mode) in expected.items():
        path = folder / name
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        if labelled(path) != (corner, mode):
            raise MeasureError(f"{path}: its comment lines name {' '.join(labelled(path))}")
        if (corner, mode) not in figures:
            raise MeasureError(f"{folder / FIGURES_FILE}: no S21 for {corner} {mode}")
        rows.append((corner, mode, s21_db_at(path), figures[corner, mode]))
    return rows


def write(runs, output, config_path, command, root="."):
    config = configuration(config_path, root)
    runs, output = Path(runs), Path(output)
    output.mkdir(parents=True, exist_ok=True)

    figures = []
    for name, corner in config["corners"].items():
        run = runs / "spec" / BENCH / name
        if not run.is_dir():
            raise MeasureError(f"{run} is missing: the touchstone bench did not run at {name}")
        for mode in MODES:
            lines = header(run, corner, mode, config, root, command)
            write_file(run / f"touchstone_{mode}.s2p", output / file_name(name, mode), lines)
        values = sp_figures(runs / "spec" / SP_BENCH / name / "run.log")
        figures += [(name, mode, values[mode]) for mode in MODES]

    with open(output / FIGURES_FILE, "w", encoding="ascii", newline="") as handle:
        handle.write(f"# written by measure/touchstone.py from the sp bench's run logs under {shown(runs, root)}\n")
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(["corner", "mode", "s21_db"])
        table.writerows((name, mode, f"{value:.7g}") for name, mode, value in figures)
    return compare(output, list(config["corners"]))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Touchstone files of the macro at every corner in both modes, from signoff sim runs.")
    commands = parser.add_subparsers(dest="action", required=True)
    listing = commands.add_parser("corners", help="print the configuration's corners, with commas between them")
    listing.add_argument("config")
    writing = commands.add_parser("write", help="label and copy the files of the runs, and record the sp figures")
    writing.add_argument("config")
    writing.add_argument("--runs", required=True, help="the --out folder of signoff sim")
    writing.add_argument("--output", required=True)
    writing.add_argument("--command", required=True, help="the signoff sim command that made the runs")
    args = parser.parse_args(argv)

    try:
        if args.action == "corners":
            print(",".join(configuration(args.config)["corners"]))
            return 0
        rows = write(args.runs, args.output, args.config, args.command)
    except MeasureError as err:
        print(f"touchstone: {err}", file=sys.stderr)
        return 1

    print(f"{'file':<34} {'S21 at 2.44 GHz':>16} {'sp bench':>11} {'difference':>14}")
    for corner, mode, value, figure in rows:
        print(f"{file_name(corner, mode):<34} {value:>13.5f} dB {figure:>8.5f} dB {value - figure:>11.1e} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
