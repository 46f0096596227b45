import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {text!r}")
    return value


def finite_figures(path, figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite ({value})")
    return figures


def signoff_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no --file was given")
    return os.path.join(folder, name)


def require_klu(path):
    """An ngspice log that names KLU as its one direct linear solver."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    solvers = sorted(set(re.findall(r"(?m)^Using (.+?) as Direct Linear Solver", text)))
    if solvers != ["KLU"]:
        raise MeasureError(f"{path} names {' and '.join(solvers) or 'no solver'}, KLU expected")


def report(tool, compute):
    try:
        figures = compute()
    except MeasureError as err:
        print(f"{tool}: {err}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def data_lines(path):
    """Numbered, split lines of a text file without blank and comment lines; an empty file fails."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None

    lines = [(number, line.split()) for number, line in enumerate(lines, start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    return lines


def read_columns(path, columns):
    """Columns of wrdata with wr_vecnames and wr_singlescale, by their header names."""
    lines = data_lines(path)

    number, header = lines[0]
    if tuple(name.lower() for name in header) != columns:
        raise MeasureError(f"{path}:{number}: header {' '.join(header)!r} is not {' '.join(columns)!r}")

    rows = []
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != len(header):
            raise MeasureError(f"{where}: {len(fields)} values, {len(header)} expected")
        rows.append([parse_number(field, f"{where}: value") for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least 2 needed")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: times are not strictly increasing")
    return {name: data[:, index] for index, name in enumerate(columns)}
