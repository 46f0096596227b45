"""Every figure that the benches printed in the last signoff run, by bench and corner.

python3 runs/corner_figures.py [--config signoff/ennead_front.toml] [--fault NAME --output FILE]
"""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/ennead_front.toml")
OUTPUT = Path("runs/corner_figures.csv")

# ngspice's meas lines may carry the point or window after the value
CANDIDATE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+(?:at|from|to)=\s*\S+)*)\s*$")


class FigureError(Exception):
    pass


def read_config(path):
    """The configuration with its included files merged, their lists ahead of its own."""
    try:
        config = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise FigureError(f"cannot read {path}: {err}") from None

    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(Path(name)).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def folder_name(corner, at):
    return corner + "".join(f"_{key}_{at[key]}" for key in sorted(at))


def corner_label(corner, at):
    return " ".join([corner] + [f"{key}={at[key]}" for key in sorted(at)])


def expected_runs(config):
    """For each configured bench, its logs and the (label, folder) of each corner that a row runs it at.

    Rows with mismatch samples are left out, and so are rows of a bench that the
    configuration does not define and benches that no row reads.
    """
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = {}
    for bench in config.get("bench", []):
        logs = ["command.log"] if "command" in bench else ["run.log"] + (["post.log"] if "post" in bench else [])
        benches[bench["name"]] = (logs, {})

    for row in config.get("spec", []):
        bench = row["figure"].split(".", 1)[0]
        if bench not in benches or row.get("samples"):
            continue
        at = row.get("at", {})
        if any(isinstance(value, list) for value in at.values()):
            raise FigureError(f"row {row['name']}: a swept 'at' is not read by this script")
        for corner in row.get("corners", corners):
            benches[bench][1][corner_label(corner, at)] = folder_name(corner, at)

    # signoff run leaves out a bench that no row reads, so it has no logs to read
    return {name: entry for name, entry in benches.items() if entry[1]}


def parse_log(path):
    """(name, value text) of every 'name = number' line; a line that starts so and reads otherwise fails."""
    try:
        lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as err:
        raise FigureError(f"cannot read {path}: {err}") from None

    figures = []
    for number, line in enumerate(lines, start=1):
        if not CANDIDATE.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise FigureError(f"{path}:{number}: unparsed figure line {line.strip()!r}")
        name, text = match.group(1), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {name} is not finite: {text!r}")
        figures.append((name, text))
    return figures


def collect(spec_dir, benches):
    rows = []
    for bench, (logs, runs) in benches.items():
        if not (spec_dir / bench).is_dir():
            raise FigureError(f"{spec_dir / bench}: no folder for bench {bench}")
        for label, folder in runs.items():
            for log in logs:
                path = spec_dir / bench / folder / log
                if not path.is_file():
                    raise FigureError(f"{path}: missing log of bench {bench} at {label}")
                rows += [(bench, name, label, text) for name, text in parse_log(path)]
        if not any(row[0] == bench for row in rows):
            raise FigureError(f"bench {bench} printed no figure at any corner")
    return rows


def fault_benches(config, benches, name):
    """The bench of the row that the fault named after its patch must fail, alone."""
    for fault in config.get("fault", []):
        if Path(fault.get("patch", "")).stem == name:
            kind, _, row_name = fault.get("fails", "").partition(":")
            rows = [row for row in config.get("spec", []) if row["name"] == row_name]
            if kind != "spec" or not rows:
                raise FigureError(f"fault {name} fails {fault.get('fails')!r}, not a row of the configuration")
            bench = rows[0]["figure"].split(".", 1)[0]
            if bench not in benches:
                raise FigureError(f"fault {name}: bench {bench} is not configured")
            return {bench: benches[bench]}
    raise FigureError(f"no [[fault]] with the patch {name}.patch")


def run_summary(run_dir):
    """Verdict and signoff version from report.json, which only a whole 'signoff run' leaves."""
    path = run_dir / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise FigureError(f"cannot read {path}: {err}") from None
    if report.get("verdict") in (None, "PARTIAL") or report.get("not_run"):
        raise FigureError(f"{path}: not a whole run (verdict {report.get('verdict')}, not run {report.get('not_run')})")
    return report["verdict"], report.get("version", "unknown")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures printed by every bench of the last signoff run.")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--fault", help="the figures of this fault's run (its patch's name) in place of the design's")
    args = parser.parse_args(argv)
    if args.fault and args.output == OUTPUT:
        parser.error("--fault needs its own --output")

    try:
        config = read_config(args.config)
        run_dir = ROOT / "build" / "signoff" / args.config.stem
        verdict, version = run_summary(run_dir)
        benches = expected_runs(config)
        spec_dir = run_dir / "spec"
        if args.fault:
            benches = fault_benches(config, benches, args.fault)
            spec_dir = run_dir / "faults" / args.fault / "run" / "spec"
        rows = collect(spec_dir, benches)
    except FigureError as err:
        print(f"corner_figures: {err}", file=sys.stderr)
        return 1

    spec_path = spec_dir.relative_to(ROOT)
    command = "python3 runs/corner_figures.py" + (f" --fault {args.fault} --output {args.output}" if args.fault else "")
    what = f"under the planted fault {args.fault}, " if args.fault else ""
    with open(ROOT / args.output, "w", newline="", encoding="ascii") as handle:
        handle.write(f"# {command}, from the logs in {spec_path} of the last "
                     f"'signoff run {args.config}' (signoff {version}, SIGNOFF {verdict}), {what}mismatch samples "
                     "left out; deck benches ran on the extracted core, the compression and model benches on "
                     "the schematic with estimated wire loads (their gain_netlist_db, s21_db and nf_db on the "
                     "extracted core)\n")
        writer = csv.writer(handle)
        writer.writerow(["bench", "figure", "corner", "value"])
        writer.writerows(rows)
    print(f"wrote {args.output}: {len(rows)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
