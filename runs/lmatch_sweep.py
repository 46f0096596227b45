"""High-gain S11, S21 and TFD loop margin against the gain switch's lmatch, at every corner on the schematic
with estimated wire loads.

python3 runs/lmatch_sweep.py
"""
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/lmatch_sweep")
OUTPUT = Path("runs/lmatch_sweep.csv")

# 1000 nH stands for no lmatch at all
VALUES_NH = [1000, 7, 10, 12, 14]
LOCKED = tomllib.loads((ROOT / "signoff/ennead_front.limits.toml").read_text())["corner"]
OWN = tomllib.loads((ROOT / "signoff/ennead_front.toml").read_text())["corner"]
CORNERS = LOCKED + OWN
BENCHES = {"sp": ("benches/sp.spice", None, "$ROOT/cells/lna_top.spice", "lna_top_wired.spice"),
           "loop": ("benches/loop.spice", "python3 -m measure.loop_gain", "$ROOT/cells/lna_top_loop.spice",
                    "lna_top_loop_wired.spice")}
FIGURE_LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")
PARAM = re.compile(r"^\.param lmatch=\S+", re.MULTILINE)


def write_value(value):
    folder = WORK / f"lmatch_{value}n"
    folder.mkdir(parents=True, exist_ok=True)
    switch = (ROOT / "cells/gain_switch.spice").read_text()
    if len(PARAM.findall(switch)) != 1:
        raise SystemExit("lmatch sweep: cells/gain_switch.spice has no single .param lmatch line")
    (folder / "gain_switch.spice").write_text(PARAM.sub(f".param lmatch={value}n", switch))
    definitions = []
    for line in (ROOT / "cells/lna_wired.spice").read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line)
        if match and match.group(1) == "gain_switch.spice":
            line = f".include {(folder / 'gain_switch.spice').resolve()}"
        elif match:
            line = f".include {ROOT / 'cells' / match.group(1)}"
        definitions.append(line)
    (folder / "lna_wired.spice").write_text("\n".join(definitions) + "\n")

    config = ['include = "signoff/ennead_front.limits.toml"', "",
              "[[cell]]", 'name = "lna_core"', 'schematic = "cells/lna_core.spice"', 'layout = ""',
              'bench = "sp"', 'reason = "an rf amplifier with no logic"', "",
              "[spice]", 'options = "reltol=1e-4"', ""]
    for bench, (deck, post, instances, wired) in BENCHES.items():
        text = (ROOT / deck).read_text()
        for old, new in (("$ROOT/cells/lna.spice", str((folder / "lna_wired.spice").resolve())),
                         (instances, str(ROOT / "cells" / wired))):
            if text.count(old) != 1:
                raise SystemExit(f"lmatch sweep: {deck} holds {old} {text.count(old)} times, expected once")
            text = text.replace(old, new)
        (folder / Path(deck).name).write_text(text)
        config += ["[[bench]]", f'name = "{bench}"', f'deck = "{folder / Path(deck).name}"']
        if post:
            config.append(f'post = "{post}"')
        config.append("")
    for corner in OWN:
        config.append("[[corner]]")
        config += [f'{key} = "{item}"' if isinstance(item, str) else f"{key} = {item}" for key, item in corner.items()]
        config.append("")
    (folder / "config.toml").write_text("\n".join(config))
    return folder


def simulate(value, bench):
    folder = WORK / f"lmatch_{value}n"
    names = ",".join(corner["name"] for corner in CORNERS)
    command = ["signoff", "sim", str(folder / "config.toml"), bench, "--corner", names, "--schematic",
               "--samples", "0", "-j", "2", "--out", str(folder / bench)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench:
            figures[match.group(2)] = dict(item.partition("=")[::2] for item in match.group(3).split(", "))
    missing = [corner["name"] for corner in CORNERS if corner["name"] not in figures]
    if missing:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise SystemExit(f"lmatch sweep: {bench} at {value} nH printed nothing at {', '.join(missing)} ({tail})")
    return value, bench, figures


def main():
    for value in VALUES_NH:
        write_value(value)
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: simulate(*job), [(v, b) for v in VALUES_NH for b in BENCHES]))
    figures = {(value, bench): values for value, bench, values in results}
    with open(ROOT / OUTPUT, "w", newline="") as handle:
        handle.write("# python3 runs/lmatch_sweep.py: high gain, schematic with estimated wire loads, "
                     "cells/gain_switch.spice with lmatch replaced; 1000 nH stands for none\n")
        writer = csv.writer(handle)
        writer.writerow(["lmatch_nh", "corner", "s11_db", "s21_db", "loop_margin_db"])
        for value in VALUES_NH:
            for corner in CORNERS:
                name = corner["name"]
                sp = figures[(value, "sp")][name]
                loop = figures[(value, "loop")][name]
                writer.writerow([value, name, sp["s11_db"], sp["s21_db"], loop["tfd_margin_db"]])
    print((ROOT / OUTPUT).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
