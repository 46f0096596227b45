"""Magic's netlist of the core against the reduced one, bench by bench, with each run's wall time.

python3 runs/reduction_comparison.py [--jobs N]
"""
import argparse
import csv
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import toml_value

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/ennead_front.toml")
WORK = Path("build/reduction_comparison")
MAGIC_CONFIG = WORK / "magic.toml"
OUTPUT = Path("runs/reduction_comparison.csv")

BENCHES = ["sp", "noise", "stability", "op", "tran"]
CORNERS = ["tt", "ff_hot"]
NETLISTS = {"magic": MAGIC_CONFIG, "reduced": CONFIG}

# Magic's netlist took up to 12 minutes a bench at ff_hot, so the bound is generous
TIMEOUT_S = 3600

FIGURE_LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")


def write_magic_config():
    """The configuration's cells, spice settings and benches, with no cell's own netlist."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    lines = [f"include = {toml_value(config['include'])}", ""]
    for cell in config["cell"]:
        lines.append("[[cell]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items() if key != "extracted"]
        lines.append("")
    lines.append("[spice]")
    lines += [f"{key} = {toml_value(value)}" for key, value in config.get("spice", {}).items()]
    lines.append("")
    for bench in config["bench"]:
        if bench["name"] in BENCHES:
            lines.append("[[bench]]")
            lines += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
            lines.append("")
    missing = set(BENCHES) - {bench["name"] for bench in config["bench"]}
    if missing:
        raise SystemExit(f"{CONFIG} has no bench {', '.join(sorted(missing))}")
    WORK.mkdir(parents=True, exist_ok=True)
    (ROOT / MAGIC_CONFIG).write_text("\n".join(lines))
    return config["cell"]


def simulate(netlist, bench, corner):
    command = ["signoff", "sim", str(NETLISTS[netlist]), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(WORK / netlist / f"{bench}_{corner}")]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
        status, output = result.returncode, result.stdout + result.stderr
    except subprocess.TimeoutExpired as error:
        status, output = "timeout", f"no result after {TIMEOUT_S} s " + str(error.stdout or "")
    elapsed = time.monotonic() - start

    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                figures[name] = value
    # signoff sim exits 1 when a row misses, which rows judged at other corners do here (power at ff_hot)
    missed = any(line.startswith("row ") and ", missed:" in line for line in output.splitlines())
    failure = ""
    if not figures or status not in (0, 1) or (status == 1 and not missed):
        failure = f"exit {status}: " + " | ".join(output.strip().splitlines()[-3:])
    print(f"{netlist} {bench} {corner}: {elapsed:.0f} s{', ' + failure if failure else ''}", flush=True)
    return netlist, bench, corner, figures, elapsed, failure


def difference(first, second):
    try:
        return f"{float(second) - float(first):.6g}"
    except ValueError:
        return ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    cells = write_magic_config()

    # the longest runs first, so that two at a time finish together
    jobs = [(netlist, bench, corner) for corner in reversed(CORNERS) for bench in reversed(BENCHES)
            for netlist in NETLISTS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = {(netlist, bench, corner): (figures, elapsed, failure)
                   for netlist, bench, corner, figures, elapsed, failure in pool.map(lambda job: simulate(*job), jobs)}

    rows = []
    for corner in CORNERS:
        for bench in BENCHES:
            magic, reduced = results[("magic", bench, corner)], results[("reduced", bench, corner)]
            rows.append([bench, corner, "wall_s", f"{magic[1]:.0f}", f"{reduced[1]:.0f}", ""])
            for name in dict.fromkeys([*magic[0], *reduced[0]]):
                first, second = magic[0].get(name, ""), reduced[0].get(name, "")
                rows.append([bench, corner, name, first, second, difference(first, second)])
            for netlist, (_, _, failure) in zip(NETLISTS, (magic, reduced)):
                if failure:
                    rows.append([bench, corner, f"failed_{netlist}", failure if netlist == "magic" else "",
                                 failure if netlist == "reduced" else "", ""])

    with open(ROOT / OUTPUT, "w", newline="", encoding="ascii") as handle:
        handle.write("# generated by python3 runs/reduction_comparison.py (make reduction-comparison): "
                     f"signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1, {args.jobs} runs at a time\n")
        reduced = ", ".join(f"{cell['name']} through {cell['extracted']}" for cell in cells if "extracted" in cell)
        handle.write(f"# magic: {MAGIC_CONFIG}, {CONFIG} without the cells' extracted key (Magic's netlist, "
                     f"one instance a MOS finger); reduced: {CONFIG}, {reduced}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "corner", "figure", "magic", "reduced", "reduced_less_magic"])
        writer.writerows(rows)
    failed = [key for key, (_, _, failure) in results.items() if failure]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
