"""The TFD match redesigned over the coupling factor on the schematic with estimated wire loads at tt.

python3 runs/k_sweep.py [--jobs N] [--evaluations N] [--corners tt,ss_hot,...]
"""
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from calc.tfd import FIRST_CUT, lossy_match  # noqa: E402

WORK = Path("build/k_sweep")
OUTPUT = Path("runs/k_sweep.csv")
PLOT = Path("runs/k_sweep.png")
LIMITS = Path("signoff/ennead_front.limits.toml")
CORNERS = ("tt",)
CONFIG = Path("signoff/ennead_front.toml")
SOURCE = "schematic with estimated wire loads (cells/lna_wired.spice)"

COUPLINGS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
EVALUATIONS = 60

# search space as multiples of the calculator's L1 and n
START = (1.0, 1.0)
SIMPLEX = [(1.0, 1.0), (1.2, 1.0), (1.0, 0.8)]
L1_BOUNDS = (0.5, 2.0)
N_BOUNDS = (0.25, 2.0)

# with --free-cex the outside b-e capacitor joins the search, as a multiple of its area
CEX_LINE = re.compile(r"(?m)^(xcex base emit cap_cmim w=)(\S+)u( l=)(\S+)u[ \t]*$")
CEX_BOUNDS = (0.25, 4.0)

# a hung simulation is ended and recorded as failed
SIM_TIMEOUT = 900

# a failed run during the search only steers the simplex away; it is never recorded as a figure
PENALTY_DB = 100.0

FIGURES = {
    "sp": ["s11_db", "s21_db"],
    "noise": ["nf_db"],
    "loop": ["tfd_margin_db"],
}
POSTS = {
    "noise": "python3 -m measure.noise_figure",
    "loop": "python3 -m measure.loop_gain",
}

# over several corners a design is judged by its worst figure
HIGHER_IS_WORSE = {"s11_db", "nf_db"}

FIGURE_LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")
PARAM_LINE = r"(?m)^(\.param\s+{name}\s*=\s*)(\S+)\s*$"

COLUMNS = ["k", "calc_l1_nh", "calc_n", "l1_nh", "n", "cex_side_um", "s11_db", "s21_db", "nf_db", "k2_over_n",
           "loop_margin_db", "s11_met", "k2_over_n_met", "loop_met", "verdict", "evaluations"]


class SweepError(Exception):
    pass


@dataclass
class Design:
    k: float
    calc_l1: float
    calc_n: float
    l1: float = math.nan
    n: float = math.nan
    cex_scale: float = 1.0
    cex_side: float = math.nan
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    evaluations: int = 0


# pure helpers

def calculator_start(k):
    """L1 (H) and n of the calculator's lossy match at k, with the first cut's device, bias, Q and Rsense."""
    match = lossy_match(
        ic=FIRST_CUT["ic"] * 1e-3,
        k=k,
        q=FIRST_CUT["q"],
        rsense=FIRST_CUT["rsense"],
        af=FIRST_CUT["af"],
        f0=FIRST_CUT["f0"] * 1e9,
        cap=FIRST_CUT["cap"] * 1e-12,
        rs=FIRST_CUT["rs"],
        rb=FIRST_CUT["rb"],
        re=FIRST_CUT["re"],
        cap_diffusion=FIRST_CUT["cdiff"] * 1e-12,
        temperature=FIRST_CUT["temp"],
    )
    return match.l1, match.n


def parse_figures(stdout, bench, corner, names):
    """Figures of one bench at one corner from the line that signoff sim prints."""
    found = None
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            if found is not None:
                raise SweepError(f"{bench} at {corner}: more than one figure line")
            found = match.group(3)
    if found is None:
        raise SweepError(f"{bench} at {corner}: no figure line")

    values = {}
    for item in found.split(", "):
        name, equals, text = item.partition("=")
        if not equals or not name:
            raise SweepError(f"{bench} at {corner}: unreadable item {item!r}")
        values[name.strip()] = text.strip()

    figures = {}
    for name in names:
        if name not in values:
            raise SweepError(f"{bench} at {corner}: {name} is missing")
        try:
            value = float(values[name])
        except ValueError:
            raise SweepError(f"{bench} at {corner}: {name} is not a number: {values[name]!r}") from None
        if not math.isfinite(value):
            raise SweepError(f"{bench} at {corner}: {name} is not finite: {values[name]!r}")
        figures[name] = value
    return figures


def worst(per_corner):
    """Each figure's worst value over the corners: the largest S11 and NF, the least S21 and margin."""
    if not per_corner:
        raise SweepError("no corner to judge")
    names = set().union(*(figures.keys() for figures in per_corner.values()))
    result = {}
    for name in sorted(names):
        values = []
        for corner, figures in per_corner.items():
            if name not in figures:
                raise SweepError(f"{name} is missing at {corner}")
            values.append(figures[name])
        result[name] = max(values) if name in HIGHER_IS_WORSE else min(values)
    return result


def kept_corners():
    """The corners that the project's configuration adds to the lock's, as TOML lines."""
    lines = []
    for corner in tomllib.loads((ROOT / CONFIG).read_text()).get("corner", []):
        lines.append("[[corner]]")
        for key, value in corner.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    return lines


def set_params(text, values):
    """The subcircuit text with each named .param set, every name present exactly once."""
    for name, value in values.items():
        pattern = PARAM_LINE.format(name=re.escape(name))
        text, count = re.subn(pattern, lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise SweepError(f".param {name} found {count} times, expected once")
    return text


def replace_once(text, old, new, what):
    count = text.count(old)
    if count != 1:
        raise SweepError(f"{what}: {old!r} found {count} times, expected once")
    return text.replace(old, new)


def set_cex(text, scale):
    """The input stage with its square Cex scaled in area, and the new side in um."""
    match = CEX_LINE.search(text)
    if match is None or len(CEX_LINE.findall(text)) != 1:
        raise SweepError("cells/input_stage.spice: expected one square xcex line")
    width, length = float(match.group(2)), float(match.group(4))
    if width != length:
        raise SweepError(f"xcex is {width:g} by {length:g} um, not square")
    if not scale > 0:
        raise SweepError(f"Cex scale {scale:g} is not positive")
    side = round(width * math.sqrt(scale), 2)
    return CEX_LINE.sub(lambda m: f"{m.group(1)}{side:g}u{m.group(3)}{side:g}u", text), side


def limit(limits, row, key):
    for spec in limits.get("spec", []):
        if spec.get("name") == row:
            if key not in spec:
                raise SweepError(f"row {row} has no {key}")
            return float(spec[key])
    raise SweepError(f"no row {row} in the limits")


def judge(figures, k, n, s11_max, loop_min):
    """Met or missed for S11, k^2/n and the loop margin; None where a figure failed."""
    loop_gain = k * k / n
    s11 = figures.get("s11_db")
    margin = figures.get("tfd_margin_db")
    checks = {
        "s11_met": None if s11 is None else s11 <= s11_max,
        "k2_over_n_met": loop_gain < 1.0,
        "loop_met": None if margin is None else margin >= loop_min,
    }
    if any(value is None for value in checks.values()):
        verdict = "failed"
    else:
        verdict = "meets" if all(checks.values()) else "miss"
    return loop_gain, checks, verdict


# decks and configuration of one run folder

def snapshot(source):
    """Copies of cells/ and benches/ that every run of this sweep reads."""
    if source.exists():
        shutil.rmtree(source)
    for name in ("cells", "benches"):
        shutil.copytree(ROOT / name, source / name)
    return source


def from_source(text, source):
    return text.replace("$ROOT/cells/", f"{source}/cells/").replace("$ROOT/benches/", f"{source}/benches/")


def write_run_files(folder, source, l1, n, k, cex_scale=None):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # a scaled Cex needs the folder's own copy of the cells
    if cex_scale is not None:
        private = folder / "source"
        if private.exists():
            shutil.rmtree(private)
        shutil.copytree(source / "cells", private / "cells")
        shutil.copytree(source / "benches", private / "benches")
        stage = private / "cells" / "input_stage.spice"
        stage.write_text(set_cex(stage.read_text(), cex_scale)[0])
        source = private

    transformer = folder / "tfd_transformer.spice"
    text = (source / "cells" / "tfd_transformer.spice").read_text()
    transformer.write_text(set_params(text, {"lprimary": f"{l1:.6e}", "turns": f"{n:.6f}",
                                             "coupling": f"{k:.3f}"}))

    # the wired top level again, its relative includes made absolute and the transformer swapped
    top = folder / "lna_wired.spice"
    lines = []
    swapped = 0
    for line in (source / "cells" / "lna_wired.spice").read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            name = match.group(1)
            if Path(name).name == "tfd_transformer.spice":
                line = f".include {transformer}"
                swapped += 1
            else:
                line = f".include {source / 'cells' / name}"
        lines.append(line)
    if swapped != 1:
        raise SweepError(f"cells/lna_wired.spice includes tfd_transformer.spice {swapped} times, expected once")
    top.write_text("\n".join(lines) + "\n")

    # each deck on the folder's definitions and the wired instance file
    decks = {}
    for bench, instances in (("sp", "lna_top"), ("noise", "lna_top"), ("loop", "lna_top_loop")):
        name = f"benches/{bench}.spice"
        text = (source / "benches" / f"{bench}.spice").read_text()
        text = replace_once(text, "$ROOT/cells/lna.spice", str(top), name)
        text = replace_once(text, f"$ROOT/cells/{instances}.spice", f"$ROOT/cells/{instances}_wired.spice", name)
        if "tfd_transformer.spice" in text:
            raise SweepError(f"{name} includes tfd_transformer.spice itself, which the swapped copy would not replace")
        decks[bench] = from_source(text, source)

    config = ['include = "signoff/ennead_front.limits.toml"', "",
              "[[cell]]", 'name = "lna_core"', 'schematic = "cells/lna_core.spice"', 'layout = ""',
              'bench = "sp"', 'reason = "an rf amplifier with no logic"', "",
              "[spice]", 'options = "reltol=1e-4"', ""]
    for bench, text in decks.items():
        deck = folder / f"{bench}.spice"
        deck.write_text(text)
        config += ["[[bench]]", f'name = "{bench}"', f'deck = "{os.path.relpath(deck, ROOT)}"']
        if bench in POSTS:
            config.append(f'post = "{POSTS[bench]}"')
        config.append("")
    config += kept_corners()
    path = folder / "k_sweep.toml"
    path.write_text("\n".join(config))
    return path


def simulate(folder, source, l1, n, k, bench, cex_scale=None, corners=CORNERS):
    config = write_run_files(folder, source, l1, n, k, cex_scale)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", ",".join(corners),
               "-j", str(min(3, len(corners))), "--schematic",
               "--samples", "0", "--out", str((folder / f"out_{bench}").resolve().relative_to(ROOT))]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{bench}: signoff sim ran past {SIM_TIMEOUT} s") from None
    try:
        return worst({corner: parse_figures(result.stdout, bench, corner, FIGURES[bench]) for corner in corners})
    except SweepError as error:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise SweepError(f"{error} (exit {result.returncode}: {tail})") from None


# search and final runs of one k

def settle(k, source, evaluations, bounds=(L1_BOUNDS, N_BOUNDS), cex_bounds=None, corners=CORNERS, start=None):
    calc_l1, calc_n = calculator_start(k) if start is None else start
    design = Design(k=k, calc_l1=calc_l1, calc_n=calc_n)
    folder = (ROOT / WORK / f"k{k:.1f}").resolve()
    history = []
    cache = {}
    free_cex = cex_bounds is not None

    # a cell or bench that no longer has the expected shape stops the sweep here
    write_run_files(folder, source, calc_l1, calc_n, k, 1.0 if free_cex else None)

    def objective(x):
        key = tuple(round(float(value), 9) for value in x)
        if key in cache:
            return cache[key]
        l1, n = key[0] * calc_l1, key[1] * calc_n
        cex_scale = key[2] if free_cex else None
        try:
            value = simulate(folder, source, l1, n, k, "sp", cex_scale, corners)["s11_db"]
            history.append((l1, n, cex_scale, f"{value:.4f}"))
        except SweepError as error:
            value = PENALTY_DB
            history.append((l1, n, cex_scale, f"failed: {error}"))
        cache[key] = value
        return value

    start, simplex, limits = START, SIMPLEX, list(bounds)
    if free_cex:
        start = START + (1.0,)
        simplex = [point + (1.0,) for point in SIMPLEX] + [START + (0.7,)]
        limits.append(tuple(cex_bounds))
    result = minimize(objective, np.array(start), method="Nelder-Mead",
                      bounds=limits,
                      options={"maxfev": evaluations, "initial_simplex": np.array(simplex),
                               "xatol": 1e-3, "fatol": 1e-3})
    design.evaluations = len(history)
    design.l1 = float(result.x[0]) * calc_l1
    design.n = float(result.x[1]) * calc_n
    cex_scale = float(result.x[2]) if free_cex else None
    if free_cex:
        design.cex_scale = cex_scale
    stage = (source / "cells" / "input_stage.spice").read_text()
    design.cex_side = set_cex(stage, design.cex_scale)[1]

    with open(folder / "evaluations.csv", "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l1_nh", "n", "cex_scale", "s11_db"])
        for l1, n, scale, value in history:
            writer.writerow([f"{l1 * 1e9:.4f}", f"{n:.4f}", "" if scale is None else f"{scale:.4f}", value])

    # the settled point is simulated afresh on every bench
    for bench in FIGURES:
        try:
            design.figures.update(simulate(folder, source, design.l1, design.n, k, bench, cex_scale, corners))
        except SweepError as error:
            design.failures.append(f"{bench}: {error}")
    return design


# records

def number(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def flag(value):
    return "failed" if value is None else ("yes" if value else "no")


def write_csv(path, designs, s11_max, loop_min, command, corners=CORNERS):
    with open(path, "w", newline="", encoding="ascii") as handle:
        handle.write(f"# {command}\n")
        handle.write(f"# source: {SOURCE} at {', '.join(corners)}, each run by signoff sim --schematic; "
                     f"the worst figure over the corners\n")
        handle.write(f"# meets: s11_db at most {s11_max:g} dB (row s11), k^2/n below 1, "
                     f"loop_margin_db at least {loop_min:g} dB (row loop)\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for design in designs:
            figures = design.figures
            loop_gain, checks, verdict = judge(figures, design.k, design.n, s11_max, loop_min)
            if design.failures:
                verdict = "failed"
            writer.writerow([
                f"{design.k:.1f}",
                f"{design.calc_l1 * 1e9:.4f}",
                f"{design.calc_n:.4f}",
                f"{design.l1 * 1e9:.4f}",
                f"{design.n:.4f}",
                f"{design.cex_side:g}",
                number(figures.get("s11_db"), 3),
                number(figures.get("s21_db"), 3),
                number(figures.get("nf_db"), 3),
                f"{loop_gain:.4f}",
                number(figures.get("tfd_margin_db"), 3),
                flag(checks["s11_met"]),
                flag(checks["k2_over_n_met"]),
                flag(checks["loop_met"]),
                verdict,
                design.evaluations,
            ])


def plot(path, designs, limits, corners=CORNERS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    k = [design.k for design in designs]

    def series(name):
        return [design.figures.get(name, math.nan) for design in designs]

    panels = [
        ("L1 [nH]", [("settled", [d.l1 * 1e9 for d in designs]), ("calculator", [d.calc_l1 * 1e9 for d in designs])], None),
        ("n", [("settled", [d.n for d in designs]), ("calculator", [d.calc_n for d in designs])], None),
        ("worst in-band S11 [dB]", [("settled", series("s11_db"))], limits["s11"]),
        ("S21 at 2.44 GHz [dB]", [("settled", series("s21_db"))], limits["s21"]),
        ("NF at 2.44 GHz [dB]", [("settled", series("nf_db"))], limits["nf"]),
        ("TFD loop margin [dB]", [("settled", series("tfd_margin_db"))], limits["loop"]),
    ]
    figure, axes = plt.subplots(2, 3, figsize=(10, 5.6), dpi=80)
    for axis, (label, lines, bound) in zip(axes.flat, panels):
        for name, values in lines:
            axis.plot(k, values, marker="o", markersize=3, label=name)
        if bound is not None:
            axis.axhline(bound, color="red", linestyle="--", linewidth=1, label="limit")
        axis.set_xlabel("k")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"TFD match against k, settled on worst in-band S11: {SOURCE} at {', '.join(corners)}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="TFD match redesigned over k on the wired schematic at tt.")
    parser.add_argument("--jobs", type=int, default=3, help="parallel simulations, at most 3")
    parser.add_argument("--evaluations", type=int, default=EVALUATIONS, help="S-parameter runs per k")
    parser.add_argument("--couplings", type=float, nargs="+", default=COUPLINGS, help="values of k")
    parser.add_argument("--l1-bounds", type=float, nargs=2, default=L1_BOUNDS,
                        help="search bounds on L1, as multiples of the calculator's")
    parser.add_argument("--n-bounds", type=float, nargs=2, default=N_BOUNDS,
                        help="search bounds on n, as multiples of the calculator's")
    parser.add_argument("--free-cex", action="store_true",
                        help="search Cex's area too, within --cex-bounds of the drawn one")
    parser.add_argument("--cex-bounds", type=float, nargs=2, default=CEX_BOUNDS,
                        help="search bounds on Cex's area, as multiples of the drawn one")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of signoff/ennead_front.toml; each design is judged by its worst figure")
    parser.add_argument("--start", type=float, nargs=2, metavar=("L1_NH", "N"),
                        help="start from this design instead of the calculator's (one k only); "
                             "the columns calc_l1_nh and calc_n then hold it")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="table; the plot is made for the default only")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        sys.exit("--jobs must be 1 to 3")
    if args.evaluations < 3:
        sys.exit("--evaluations must be at least 3")
    if args.start is not None and (len(args.couplings) != 1 or min(args.start) <= 0):
        sys.exit("--start takes a positive L1 and n, for one k")
    start = None if args.start is None else (args.start[0] * 1e-9, args.start[1])
    corners = tuple(name for name in args.corners.split(",") if name)
    if not corners:
        sys.exit("--corners names no corner")

    limits_text = tomllib.loads((ROOT / LIMITS).read_text())
    limits = {
        "s11": limit(limits_text, "s11", "max"),
        "s21": limit(limits_text, "s21", "min"),
        "nf": limit(limits_text, "nf", "max"),
        "loop": limit(limits_text, "loop", "min"),
    }

    # every design sees the same circuit even if cells/ is edited while the sweep runs
    work = (ROOT / WORK).resolve()
    if work.exists():
        shutil.rmtree(work)
    source = snapshot(work / "source")

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            designs = list(pool.map(
                lambda k: settle(k, source, args.evaluations, (tuple(args.l1_bounds), tuple(args.n_bounds)),
                                 tuple(args.cex_bounds) if args.free_cex else None, corners, start),
                args.couplings))
    except SweepError as error:
        sys.exit(f"k sweep: {error}")

    command = "python3 runs/k_sweep.py"
    if args.evaluations != EVALUATIONS:
        command += f" --evaluations {args.evaluations}"
    if list(args.couplings) != COUPLINGS:
        command += " --couplings " + " ".join(f"{k:g}" for k in args.couplings)
    if tuple(args.l1_bounds) != L1_BOUNDS:
        command += " --l1-bounds " + " ".join(f"{bound:g}" for bound in args.l1_bounds)
    if tuple(args.n_bounds) != N_BOUNDS:
        command += " --n-bounds " + " ".join(f"{bound:g}" for bound in args.n_bounds)
    if args.free_cex:
        command += " --free-cex"
        if tuple(args.cex_bounds) != CEX_BOUNDS:
            command += " --cex-bounds " + " ".join(f"{bound:g}" for bound in args.cex_bounds)
    if corners != CORNERS:
        command += " --corners " + ",".join(corners)
    if start is not None:
        command += f" --start {args.start[0]:g} {args.start[1]:g}"
    if args.output != OUTPUT:
        command += f" --output {args.output}"
    write_csv(ROOT / args.output, designs, limits["s11"], limits["loop"], command, corners)
    if args.output == OUTPUT:
        plot(ROOT / PLOT, designs, limits, corners)

    failures = [(design.k, text) for design in designs for text in design.failures]
    for k, text in failures:
        print(f"failed: k = {k:.1f}: {text}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
