import math
import os
import sys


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


def report(tool, compute):
    try:
        figures = compute()
    except MeasureError as err:
        print(f"{tool}: {err}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
