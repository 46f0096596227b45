"""The datasheet's per-corner tables from the records of one sign-off run.

python3 doc/tables.py [--output doc/tables]
"""
import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.figures import MeasureError, parse_number  # noqa: E402
from runs.corner_figures import FigureError, read_config  # noqa: E402

CONFIG = Path("signoff/ennead_front.toml")
CORNER_FIGURES = Path("runs/corner_figures.csv")
ROW_VALUES = Path("runs/signoff_extracted.csv")
DRAWN = Path("runs/signoff_drawn.csv")
OUTPUT = Path("doc/tables")
STRESS = "temp=85 vdd=1.98"

EXTRACTED = "extracted layout"
WIRED = "schematic with estimated wire loads"
MODEL = "model, fitted on the schematic with estimated wire loads"

# label, figure, row of the configuration for the limit, digits, source, and optionally whether it is
# read at 1.98 V and 85 C and a scale from the printed unit; a figure not run at a corner shows a dash
HIGH_GAIN = [
    ("S21 at 2.44 GHz (dB)", "sp.s21_db", "s21", 2, EXTRACTED),
    ("S11, worst in band (dB)", "sp.s11_db", "s11", 2, EXTRACTED),
    ("S22, worst in band (dB)", "sp.s22_db", None, 2, EXTRACTED),
    ("Noise figure at 2.44 GHz (dB)", "noise.nf_db", "nf", 2, EXTRACTED),
    ("mu, least of mu and mu' over 0.1 to 20 GHz", "stability.mu_min", "mu", 3, EXTRACTED),
    ("TFD loop margin over 0.1 to 20 GHz (dB)", "loop.tfd_margin_db", "loop", 2, EXTRACTED),
    ("IIP3 at 2.440/2.441 GHz (dBm)", "model.iip3_dbm", "iip3", 2, MODEL),
    ("Model S21 against the configured netlist (dB)", "model.s21_error_db", "model_s21", 2,
     "model against extracted layout"),
    ("Input 1 dB compression (dBm)", "compression.p1db_dbm", "p1db", 2, WIRED),
    ("IIP3 of the cubic fit to the compression sweep (dBm)", "compression.iip3_fit_dbm", None, 2, WIRED),
    ("Transient gain at 2.44 GHz after enable (dB)", "tran.gain_db", "gain", 2, EXTRACTED),
    ("Supply power, enabled (mW)", "tran.power_mw", "power", 1, EXTRACTED),
    ("Supply current, enabled (mA)", "tran.supply_on_ma", None, 1, EXTRACTED),
    ("Settling after enable (ns)", "tran.settle_ns", None, 0, EXTRACTED),
    ("iref pin voltage, enabled (V)", "tran.iref_pin_v", None, 2, EXTRACTED),
    ("Largest DC collector-emitter voltage, 1.98 V and 85 C (V)", "op.vce_max_v", "vce", 3, EXTRACTED, True),
    ("Largest collector-emitter voltage with en low, 1.98 V and 85 C (V)", "op.vce_off_v", "vce_disabled", 3,
     EXTRACTED, True),
    ("Mirror step overshoot (%)", "mirror_step.overshoot_pct", "mirror_overshoot", 1, EXTRACTED),
]

LOW_GAIN = [
    ("S21 at 2.44 GHz (dB)", "sp.s21_low_db", None, 2, EXTRACTED),
    ("Gain step, high less low (dB)", "sp.gain_step_db", "gain_step", 2, EXTRACTED),
    ("S11, worst in band (dB)", "sp.s11_low_db", "s11_low", 2, EXTRACTED),
    ("Noise figure at 2.44 GHz (dB)", "noise_low.nf_low_db", "nf_low", 2, EXTRACTED),
    ("mu, least of mu and mu' over 0.1 to 20 GHz", "stability_low.mu_min", "mu_low", 3, EXTRACTED),
    ("IIP3, two tones at 2.440/2.460 GHz (dBm)", "two_tone_low.iip3_dbm", "iip3_low", 2, EXTRACTED),
    ("Input 1 dB compression (dBm)", "tone_sweep_low.p1db_dbm", "p1db_low", 2, EXTRACTED),
    ("Model S21 against the configured netlist (dB)", "model.s21_low_error_db", "model_s21_low", 3,
     "model against extracted layout"),
    ("Supply power (uW)", "mode_step.power_low_mw", "power_low", 3, EXTRACTED, False, 1e3),
    ("Settling after gain falls (ns)", "mode_step.settle_fall_ns", None, 0, EXTRACTED),
    ("Settling after gain rises (ns)", "mode_step.settle_rise_ns", None, 0, EXTRACTED),
    ("Largest collector-emitter voltage, 1.98 V and 85 C (V)", "op_low.vce_low_v", "vce_low", 3, EXTRACTED, True),
    ("Supply current with en low, 1.98 V and 85 C (uA)", "op_low.idd_off_ua", "idd_off", 4, EXTRACTED, True),
]

# label, row with samples, digits, worst is the least (True) or the most
MISMATCH = [
    ("S21 at 2.44 GHz, high gain (dB)", ("s21_mismatch", "s21_mismatch_slow"), 2, True),
    ("S11 in band, high gain (dB)", ("s11_mismatch", "s11_mismatch_slow"), 2, False),
    ("S11 in band, low gain (dB)", (None, "s11_low_mismatch"), 2, False),
    ("Gain step (dB)", (None, "gain_step_mismatch"), 2, True),
]
MISMATCH_CORNERS = ("tt", "ss_bcs_cold")

AREAS = [("Core (lna_core)", "lna_core"), ("Gain switch (gain_switch)", "gain_switch"),
         ("Macro top cell (lna_macro)", "lna_macro")]


def number(path, text):
    try:
        return parse_number(text, f"{path}: {text!r}")
    except MeasureError as err:
        raise FigureError(str(err)) from None


def data_rows(path, header):
    """Rows of a recorded CSV after its comment lines, which must start with the given header."""
    try:
        with open(ROOT / path, encoding="ascii") as handle:
            rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    except (OSError, UnicodeDecodeError) as err:
        raise FigureError(f"cannot read {path}: {err}") from None
    if not rows or rows[0][:len(header)] != list(header):
        raise FigureError(f"{path}: header is not {','.join(header)}")
    for row in rows[1:]:
        if len(row) < len(header):
            raise FigureError(f"{path}: short row {row}")
    return rows[1:]


class Figures(dict):
    """Figures by (bench.name, corner); a figure printed more than once at a corner can't be read."""

    def __init__(self, path):
        super().__init__()
        self.path = path
        self.repeated = set()

    def get(self, key, default=None):
        if key in self.repeated:
            raise FigureError(f"{self.path}: {key[0]} at {key[1]} is printed more than once")
        return super().get(key, default)


def read_corner_figures(path):
    figures = Figures(path)
    for bench, name, corner, text in (row[:4] for row in data_rows(path, ("bench", "figure", "corner", "value"))):
        key = (f"{bench}.{name}", corner)
        if key in figures:
            figures.repeated.add(key)
        figures[key] = number(path, text)
    return figures


def read_samples(path):
    """Values of each row's mismatch samples, by row and corner."""
    samples = {}
    for row, where, text in (row[:3] for row in data_rows(path, ("row", "where", "value"))):
        corner, _, sample = where.partition(" sample ")
        if sample:
            samples.setdefault((row, corner), []).append(number(path, text))
    return samples


def read_drawn(path):
    drawn = {}
    for cell, figure, text in (row[:3] for row in data_rows(path, ("cell", "figure", "value"))):
        drawn[(cell, figure)] = text if figure == "verdict" else number(path, text)
    return drawn


def limit_text(rows, name, scale=1.0):
    if name is None:
        return "none"
    found = [row for row in rows if row["name"] == name]
    if not found:
        raise FigureError(f"no row {name} in {CONFIG}")
    row = found[0]
    parts = [f"at least {row['min'] * scale:g}"] if "min" in row else []
    parts += [f"at most {row['max'] * scale:g}"] if "max" in row else []
    if not parts:
        raise FigureError(f"row {name} has no limit")
    text = ", ".join(parts)
    if row.get("corners"):
        text += " at " + ", ".join(row["corners"])
    if row.get("stretch"):
        text += ", stretch"
    return text


def cell(value, digits):
    if value is None:
        return "\\-"
    text = f"{value:,.{digits}f}" if abs(value) >= 1000 else f"{value:.{digits}f}"
    return text


def worst(values, least):
    if not values:
        raise FigureError("no samples")
    return min(values) if least else max(values)


def corner_table(entries, figures, corners, rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Limit"] + [f"     - {corner}" for corner in corners] + ["     - Source"]
    for entry in entries:
        label, figure, row_name, digits, source = entry[:5]
        stress, scale = (tuple(entry[5:]) + (False, 1.0)[len(entry) - 5:])[:2]
        values = []
        for corner in corners:
            value = figures.get((figure, f"{corner} {STRESS}" if stress else corner))
            values.append(None if value is None else value * scale)
        if all(value is None for value in values):
            raise FigureError(f"{figure} is at no corner of the sign-off run")
        lines += [f"   * - {label}", f"     - {limit_text(rows, row_name, scale)}"]
        lines += [f"     - {cell(value, digits)}" for value in values]
        lines += [f"     - {source}"]
    return lines


def mismatch_table(samples, rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Limit"]
    for corner in MISMATCH_CORNERS:
        lines += [f"     - {corner}, range", f"     - {corner}, worst"]
    for label, names, digits, least in MISMATCH:
        limit_rows = [name for name in names if name]
        lines += [f"   * - {label}", f"     - {limit_text(rows, limit_rows[-1]).split(' at ')[0]}"]
        for corner, name in zip(MISMATCH_CORNERS, names):
            values = samples.get((name, corner)) if name else None
            if name and not values:
                raise FigureError(f"row {name} has no samples at {corner}")
            if values is None:
                lines += ["     - \\-", "     - \\-"]
                continue
            lines += [f"     - {cell(min(values), digits)} to {cell(max(values), digits)}",
                      f"     - {cell(worst(values, least), digits)}"]
    return lines


def area_table(drawn):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Block", "     - Area (um2)", "     - Wiring capacitance (fF)", "     - Sign-off verdict"]
    for label, name in AREAS:
        for figure in ("area_um2", "wiring_fF"):
            if (name, f"{name}.{figure}") not in drawn:
                raise FigureError(f"{DRAWN}: no {name}.{figure}")
        if (name, "verdict") not in drawn:
            raise FigureError(f"{DRAWN}: no verdict of {name}")
        lines += [f"   * - {label}", f"     - {drawn[(name, f'{name}.area_um2')]:,.0f}",
                  f"     - {drawn[(name, f'{name}.wiring_fF')]:,.0f}", f"     - SIGNOFF {drawn[(name, 'verdict')]}"]
    return lines


def generate(figures, samples, drawn, config):
    """Text of each table's file, by its name."""
    corners = [corner["name"] for corner in config["corner"]]
    rows = config["spec"]
    header = [f".. generated by python3 doc/tables.py from {CORNER_FIGURES}, {ROW_VALUES} and {DRAWN}", ""]
    tables = {"high_gain": corner_table(HIGH_GAIN, figures, corners, rows),
              "low_gain": corner_table(LOW_GAIN, figures, corners, rows),
              "mismatch": mismatch_table(samples, rows),
              "areas": area_table(drawn)}
    return {name: "\n".join(header + lines) + "\n" for name, lines in tables.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's per-corner tables from one sign-off run.")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--corner-figures", type=Path, default=CORNER_FIGURES)
    parser.add_argument("--values", type=Path, default=ROW_VALUES)
    parser.add_argument("--drawn", type=Path, default=DRAWN)
    args = parser.parse_args(argv)
    try:
        config = read_config(CONFIG)
        texts = generate(read_corner_figures(args.corner_figures), read_samples(args.values), read_drawn(args.drawn),
                         config)
    except FigureError as err:
        print(f"tables: {err}", file=sys.stderr)
        return 1
    (ROOT / args.output).mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (ROOT / args.output / f"{name}.rst").write_text(text, encoding="ascii")
        print(f"wrote {args.output / name}.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
