"""Low-gain topologies compared at tt on the schematic with estimated wire loads.

python3 runs/low_gain_study.py
"""
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/low_gain_study")
OUTPUT = Path("runs/low_gain_study.csv")
STUDY = Path("runs/low_gain_study")

# each bench with its post script, run from the project's root
BENCHES = {
    "sp": ("benches/sp.spice", None),
    "noise": ("benches/noise.spice", "python3 -m measure.noise_figure"),
    "noise_low": ("benches/noise_low.spice", "python3 -m measure.noise_figure --name nf_low_db"),
    "tran": ("benches/tran.spice", None),
    "two_tone_low": ("benches/two_tone_low.spice", "python3 -m measure.two_tone --shift"),
}

CORE = ("xcore core_rf_in core_rf_out vcc gnd iref {enable} core_emit core_fb core_tank core_vsw lna_core_wired\n"
        "xroutes {rf_in} {rf_out} emit fb tank vsw core_rf_in core_rf_out core_emit core_fb core_tank core_vsw "
        "lna_core_routes\n"
        "xtransformer emit fb gnd tfd_transformer\n"
        "xltank tank vsw tank_inductor\n")
IN_PATH = "xswitch rf_in rf_out switch_rf_in switch_rf_out vcc gnd en gain en_core {name}\n"

# topology: (description, gain switch file or None, its subcircuit, top level instance lines)
TOPOLOGIES = {
    "none": ("no gain switch, the macro before the mode", None,
             CORE.format(enable="en", rf_in="rf_in", rf_out="rf_out")),
    "pad": ("(A) switched 16 dB pi-pad at rf_in, core on in both modes", STUDY / "gain_switch_pad.spice",
            IN_PATH.format(name="gain_switch_pad")
            + CORE.format(enable="en_core", rf_in="switch_rf_in", rf_out="switch_rf_out")),
    "series": ("(B) series switch to the core and a bypass, core off in low gain",
               STUDY / "gain_switch_series.spice",
               IN_PATH.format(name="gain_switch_series")
               + CORE.format(enable="en_core", rf_in="switch_rf_in", rf_out="switch_rf_out")),
    "tuned": ("(B) with the core's input tuned out by a switched shunt inductor (cells/gain_switch.spice)",
              Path("cells/gain_switch.spice"), None),
}

FIGURE_LINE = re.compile(r"^(\w+) tt(?: [^:]*)?: (.*)$")


class StudyError(Exception):
    pass


def write_topology(name):
    _, switch, instances = TOPOLOGIES[name]
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    if instances is None:
        top = ROOT / "cells/lna_top_wired.spice"
        definitions = ROOT / "cells/lna_wired.spice"
    else:
        top = folder / "top.spice"
        top.write_text(f"* instance lines of the {name} topology on the wired schematic\n" + instances)
        parts = ["lna_core_wired.spice", "lna_core_routes.spice", "tfd_transformer.spice", "tank_inductor.spice"]
        lines = [f".include {ROOT / 'cells' / part}" for part in parts]
        if switch is not None:
            lines.append(f".include {ROOT / switch}")
        definitions = folder / "definitions.spice"
        definitions.write_text("\n".join(lines) + "\n")

    config = ['include = "signoff/ennead_front.limits.toml"', "",
              "[[cell]]", 'name = "lna_core"', 'schematic = "cells/lna_core.spice"', 'layout = ""',
              'bench = "sp"', 'reason = "an rf amplifier with no logic"', "",
              "[spice]", 'options = "reltol=1e-4"', ""]
    for bench, (deck, post) in BENCHES.items():
        if name == "none" and bench in ("noise_low", "two_tone_low"):
            continue
        text = (ROOT / deck).read_text()
        # a command bench's deck takes the corner and the wired top level from its own folder
        if ".include wired.spice\n" in text:
            text = text.replace(".include corner.spice\n", "").replace(
                ".include wired.spice\n", ".include $ROOT/cells/lna.spice\n.include $ROOT/benches/supplies.spice\n"
                ".include $ROOT/cells/lna_top.spice\n")
        for old, new in (("$ROOT/cells/lna.spice", str(definitions)), ("$ROOT/cells/lna_top.spice", str(top))):
            if text.count(old) != 1:
                raise StudyError(f"{deck}: {old} found {text.count(old)} times, expected once")
            text = text.replace(old, new)
        copy = folder / Path(deck).name
        copy.write_text(text)
        config += ["[[bench]]", f'name = "{bench}"', f'deck = "{copy}"']
        if post:
            config.append(f'post = "{post}"')
        config.append("")
    (folder / "config.toml").write_text("\n".join(config))
    return folder


def simulate(name, bench):
    folder = WORK / name
    command = ["signoff", "sim", str(folder / "config.toml"), bench, "--corner", "tt", "--schematic",
               "--samples", "0", "--out", str(folder / bench)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench:
            for item in match.group(2).split(", "):
                key, _, value = item.partition("=")
                figures[key] = float(value)
    if not figures:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise StudyError(f"{name} {bench}: no figures ({tail})")
    return name, bench, figures


def main():
    try:
        for name in TOPOLOGIES:
            write_topology(name)
        jobs = [(name, bench) for name in TOPOLOGIES for bench in BENCHES
                if not (name == "none" and bench in ("noise_low", "two_tone_low"))]
        with ThreadPoolExecutor(3) as pool:
            results = list(pool.map(lambda job: simulate(*job), jobs))
    except StudyError as error:
        sys.exit(f"low gain study: {error}")

    figures = {(name, bench): values for name, bench, values in results}
    vdd = 1.8
    header = ["topology", "description", "s11_high_db", "s21_high_db", "s11_low_db", "s21_low_db", "gain_step_db",
              "nf_high_db", "nf_high_cost_db", "nf_low_db", "iip3_low_dbm", "power_high_mw", "power_low_mw"]
    rows = []
    reference = figures[("none", "noise")]["nf_db"]
    for name, (description, _, _) in TOPOLOGIES.items():
        def get(bench, key):
            values = figures.get((name, bench))
            if values is None:
                return ""
            if key not in values:
                raise SystemExit(f"low gain study: {name} {bench} printed no {key}")
            return values[key]
        low = name != "none"
        nf_high = get("noise", "nf_db")
        rows.append([name, description, get("sp", "s11_db"), get("sp", "s21_db"),
                     get("sp", "s11_low_db") if low else "", get("sp", "s21_low_db") if low else "",
                     get("sp", "gain_step_db") if low else "", nf_high, nf_high - reference,
                     get("noise_low", "nf_low_db") if low else "", get("two_tone_low", "iip3_dbm") if low else "",
                     get("tran", "power_mw"), vdd * get("sp", "supply_low_ma") if low else ""])

    with open(ROOT / OUTPUT, "w", newline="") as handle:
        handle.write("# python3 runs/low_gain_study.py: tt, schematic with estimated wire loads (cells/lna_core_wired.spice),"
                     " through the project's benches with each topology's top level; power from vcc at 1.8 V,"
                     " high gain from the tran bench's settled end under a -30 dBm tone, low gain from the sp bench's operating point\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.4g}" if isinstance(value, float) else value for value in row])
    print((ROOT / OUTPUT).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
