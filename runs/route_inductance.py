"""Rows of two signoff runs side by side, before and after the routes with the gain re-mend.

python3 runs/route_inductance.py [--before FILE] [--after FILE] [--routes FILE] [--output FILE]
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEFORE = Path("runs/signoff_extracted_before_routes.csv")
AFTER = Path("runs/signoff_extracted.csv")
ROUTES = Path("cells/lna_core_routes.spice")
OUTPUT = Path("runs/route_inductance.txt")

ROWS = [("s21", "S21, dB"), ("s11", "S11, dB"), ("nf", "NF, dB"), ("iip3", "IIP3, dBm"), ("loop", "loop margin, dB")]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_bcs_cold"]
ELEMENT = re.compile(r"^([lr])_(\w+)\s+\S+\s+\S+\s+(\S+)\s*$")


class RecordError(Exception):
    pass


def read_values(path):
    """(row, corner) to value from a signoff values table, its comment lines skipped."""
    try:
        lines = [line for line in (ROOT / path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as err:
        raise RecordError(f"cannot read {path}: {err}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise RecordError(f"{path}: no header with row, where and value")
    values = {}
    for number, record in enumerate(reader, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise RecordError(f"{path}: line {number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {number}: value {record['value']!r} is not finite")
        values[(record["row"], record["where"])] = value
    return values


def read_routes(path):
    """Each route's inductance in pH and resistance in ohm from the generated routes file."""
    routes = {}
    try:
        text = (ROOT / path).read_text()
    except OSError as err:
        raise RecordError(f"cannot read {path}: {err}") from None
    for line in text.splitlines():
        match = ELEMENT.match(line)
        if not match:
            continue
        kind, net, value = match.groups()
        number = float(value[:-1]) * 1e3 if kind == "l" and value.endswith("n") else float(value)
        routes.setdefault(net, {})[kind] = number
    if not routes or any(set(parts) != {"l", "r"} for parts in routes.values()):
        raise RecordError(f"{path}: no complete l and r for every route")
    return routes


def table(before, after):
    lines = ["corner       row               before     after    change"]
    for corner in CORNERS:
        for row, label in ROWS:
            try:
                old, new = before[(row, corner)], after[(row, corner)]
            except KeyError:
                raise RecordError(f"row {row} at {corner} is missing from a run") from None
            lines.append(f"{corner:<12} {label:<16} {old:8.2f}  {new:8.2f}  {new - old:+8.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--before", type=Path, default=BEFORE)
    parser.add_argument("--after", type=Path, default=AFTER)
    parser.add_argument("--routes", type=Path, default=ROUTES)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    try:
        routes = read_routes(args.routes)
        rows = table(read_values(args.before), read_values(args.after))
    except RecordError as error:
        sys.exit(f"route inductance: {error}")

    lines = [f"# python3 runs/route_inductance.py, from {args.before} (signoff run without routes) and "
             f"{args.after} (signoff run with the routes and the re-mended gain), extracted core; "
             "IIP3 from the model fitted on the schematic with estimated wire loads",
             f"# routes from {args.routes}:"]
    lines += [f"#   {net:<7} {parts['l']:7.2f} pH {parts['r']:7.4f} ohm" for net, parts in routes.items()]
    (ROOT / args.output).write_text("\n".join(lines + rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
