"""Crossings of the specification's ranges on the schematic with estimated wire loads.

python3 runs/crossings.py [--jobs N] [--benches sp,noise,...] [--corners name,...]
"""
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/crossings")
CONFIG = WORK / "crossings.toml"
OUTPUT = Path("runs/crossings.csv")

# slow and cold at both supplies, fast and hot at low supply, passives against transistors
CROSSINGS = [
    {"name": "ss_cold_high", "process": "ss", "vdd": 1.98, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.62, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_bcs_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    {"name": "ss_bcs_hot", "process": "ss", "vdd": 1.62, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    {"name": "ff_wcs_cold", "process": "ff", "vdd": 1.98, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "bcs"},
    {"name": "ff_wcs_hot", "process": "ff", "vdd": 1.98, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "bcs"},
]

# the lock's own corners, for comparison beside the crossings
LOCKED = tomllib.loads((ROOT / "signoff/ennead_front.limits.toml").read_text())["corner"]
CORNERS = {corner["name"]: corner for corner in LOCKED + CROSSINGS}

# bench, deck and post-processing (or the command of a command bench), each the shortest
# run of the blocks it exercises
BENCHES = {
    "sp": ("benches/sp.spice", None),
    "noise": ("benches/noise_shares.spice", "python3 -m measure.noise_figure"),
    "stability": ("benches/stability.spice", "python3 -m measure.stability"),
    "loop": ("benches/loop.spice", "python3 -m measure.loop_gain"),
    "mirror_step": ("benches/mirror_step.spice", "python3 -m measure.mirror_step"),
    "op": ("benches/op.spice", None),
    "tran": ("benches/tran.spice", None),
    "compression": (None, "bash benches/compression.sh"),
    "noise_low": ("benches/noise_low.spice", "python3 -m measure.noise_figure --name nf_low_db"),
    "stability_low": ("benches/stability_low.spice", "python3 -m measure.stability"),
    "op_low": ("benches/op_low.spice", None),
    "mode_step": ("benches/mode_step.spice", "python3 -m measure.mode_settle --klu-log $SIGNOFF_DIR/run.log"),
    "two_tone_low": ("benches/two_tone_low.spice", "python3 -m measure.two_tone --shift --klu-log $SIGNOFF_DIR/run.log"),
    "tone_sweep_low": ("benches/tone_sweep_low.spice", "python3 -m measure.tone_sweep --klu-log $SIGNOFF_DIR/run.log"),
}

FIGURE_LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.*)$")


class CrossingError(Exception):
    pass


# the drawn leaves, each simulated here from its schematic
DRAWN = ["lna_core", "gain_switch"]

# the composed top level's definitions and instance files, each beside its wired copy
DEFINITIONS = ("$ROOT/cells/lna.spice", "$ROOT/cells/lna_wired.spice")
INSTANCES = [("$ROOT/cells/lna_top.spice", "$ROOT/cells/lna_top_wired.spice"),
             ("$ROOT/cells/lna_top_loop.spice", "$ROOT/cells/lna_top_loop_wired.spice")]


def wired(text, name="deck"):
    """The same deck on the schematic-only top level that carries the wire loads."""
    plain, wired_copy = DEFINITIONS
    count = text.count(plain)
    if count != 1:
        raise CrossingError(f"{name}: {plain} found {count} times, expected once")
    counts = {old: text.count(old) for old, _ in INSTANCES}
    if sum(counts.values()) != 1:
        raise CrossingError(f"{name}: {sum(counts.values())} includes of {' or '.join(counts)}, expected one")
    old, new = next((old, new) for old, new in INSTANCES if counts[old])
    return text.replace(plain, wired_copy).replace(old, new)


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace('\\', '\\\\').replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def write_config(benches):
    WORK.mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/ennead_front.limits.toml"', ""]
    for cell in DRAWN:
        lines += ["[[cell]]", f'name = "{cell}"', f'schematic = "cells/{cell}.spice"', 'layout = ""',
                  'bench = "sp"', 'reason = "an rf block with no logic"', ""]
    lines += ["[spice]", 'options = "reltol=1e-4"', ""]
    for name in benches:
        deck, post = BENCHES[name]
        if deck is None:
            # a command bench, which includes the wired schematic itself
            lines += ["[[bench]]", f'name = "{name}"', f'command = "{post}"', f"cell = {toml_value(DRAWN)}", ""]
            continue
        copy = WORK / Path(deck).name
        copy.write_text(wired((ROOT / deck).read_text(), deck))
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{copy}"']
        if post:
            lines.append(f'post = "{post}"')
        lines.append("")
    # the project's own rows on these benches, so that the low-gain mode is judged too
    for row in tomllib.loads((ROOT / "signoff/ennead_front.toml").read_text()).get("spec", []):
        if row["figure"].split(".")[0] in benches:
            lines.append("[[spec]]")
            lines += [f"{key} = {toml_value(value)}" for key, value in row.items()]
            lines.append("")
    for corner in CROSSINGS:
        lines.append("[[corner]]")
        for key, value in corner.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    CONFIG.write_text("\n".join(lines))


def simulate(bench, corner):
    out = WORK / "runs" / f"{bench}_{corner}"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--schematic", "--samples", "0",
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    records = []
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                records.append((corner, bench, "figure", name, value, ""))
            continue
        match = ROW_LINE.match(line)
        if match:
            records.append((corner, bench, "row", match.group(1), "", match.group(2)))
    # a missed row is recorded by its own line; a run that printed no figure failed
    if not any(kind == "figure" for _, _, kind, *_ in records):
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        records.append((corner, bench, "failed", "", "", " | ".join(tail)))
    return records


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(c["name"] for c in CROSSINGS))
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()

    benches = [name for name in args.benches.split(",") if name]
    corners = [name for name in args.corners.split(",") if name]
    unknown = [b for b in benches if b not in BENCHES] + [c for c in corners if c not in CORNERS]
    if unknown:
        sys.exit(f"unknown bench or corner: {', '.join(unknown)}")
    try:
        write_config(benches)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")

    jobs = [(bench, corner) for corner in corners for bench in benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))

    output = ROOT / args.output
    with open(output, "w", newline="", encoding="ascii") as handle:
        handle.write(f"# python3 runs/crossings.py --benches {','.join(benches)} --corners {','.join(corners)}\n")
        handle.write("# schematic with estimated wire loads (cells/lna_wired.spice), each run by signoff sim --schematic\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "process", "vdd", "temp", "res", "cap", "hbt", "bench", "kind", "name", "value", "signoff"])
        for records in results:
            for corner, bench, kind, name, value, text in records:
                c = CORNERS[corner]
                writer.writerow([corner, c["process"], c["vdd"], c["temp"], c.get("res", ""), c.get("cap", ""), c.get("hbt", ""),
                                 bench, kind, name, value, text])
    failed = [r for records in results for r in records if r[2] == "failed"]
    for corner, bench, *_ , text in failed:
        print(f"failed: {bench} at {corner}: {text}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
