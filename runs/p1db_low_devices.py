"""Dissipation of the low-gain path's devices at the levels that bracket p1db_low, at every corner.

python3 runs/p1db_low_devices.py [--corner tt,ss_hot]
"""
import argparse
import csv
import fnmatch
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import tone_sweep  # noqa: E402
from measure.figures import MeasureError, read_columns, require_klu  # noqa: E402
from measure.mode_settle import Integral  # noqa: E402
from measure.touchstone import read_toml  # noqa: E402

CONFIG = Path("signoff/ennead_front.toml")
BENCH = "tone_sweep_low"
WORK = Path("build/p1db_devices")
OUTPUT = Path("runs/p1db_low_devices.csv")
PROBES = "probes.txt"
JOBS = 2
TIMEOUT_S = 3600
AGREEMENT_DB = 0.01

# block instance at the bench's top level, its schematic, and the schematic instances of each group
GROUPS = {
    "bypass": ("xswitch", "cells/gain_switch.spice", "gain_switch", "xbody.xbypass"),
    "shunt": ("xswitch", "cells/gain_switch.spice", "gain_switch", "xbody.xshunt"),
    "q1": ("xcore", "cells/lna_core.spice", "lna_core", "xbody.xinput.xq1_*"),
    "q6": ("xcore", "cells/lna_core.spice", "lna_core", "xbody.xbuffer.xq6"),
}
PARTS = ["bypass_channel", "bypass_junctions", "shunt_channel", "shunt_junctions", "q1", "q6"]

# the kit's subcircuits: terminals, and the prefix and name of the device inside
KIT_DEVICES = {
    "sg13_hv_nmos": (("drain", "gate", "source", "bulk"), "n", "nsg13_hv_nmos"),
    "npn13g2": (("collector", "base", "emitter", "substrate"), "q", "qnpn13g2"),
}
MOS_OUTPUTS = ("ids", "vds", "vsb", "ijs", "ijd")
HBT_CURRENTS = ("ib", "ie", "is")
# inner node and resistor of the kit's npn13G2 between the device's substrate and its pin
HBT_SUBSTRATE = "s1"
HBT_SUBSTRATE_RESISTOR = "rsub"
GROUND = ("0", "gnd")

SOURCES = {"gain_switch": "gain_switch, extracted by Magic", "lna_core": "lna_core, extracted by the project"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


class RecordError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise RecordError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def netlist_lines(path):
    """Lower-case logical lines of a netlist and of the files it includes, without comments."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as err:
        raise RecordError(f"cannot read {path}: {err}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RecordError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        elif line.startswith(".include"):
            lines += netlist_lines(Path(path).parent / line.split()[1].strip("'\""))
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """Ports and instance lines of each subcircuit, and the lines outside any."""
    found, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is None:
            top.append(words)
        else:
            found[current][1].append(words)
    return found, top


def instance(words):
    """Name, nets, model and parameters of an x line."""
    nets = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nets[:-1], nets[-1], params


def leaf_devices(cells, name, path=(), nets=None):
    """Kit devices of a subcircuit, flattened, with inner nets named by their instance path as an extractor names them."""
    ports, lines = cells[name]
    nets = nets or {port: port for port in ports}
    for words in lines:
        if not words[0].startswith("x"):
            continue
        label, connections, model, params = instance(words)

        def outer(net):
            return nets.get(net, "_".join([*path, net]))

        if model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(connections):
                raise RecordError(f"{label}: {len(connections)} nets for {model} of {len(inner_ports)} ports")
            yield from leaf_devices(cells, model, (*path, label),
                                    {port: outer(net) for port, net in zip(inner_ports, connections)})
        else:
            yield ".".join([*path, label]), model, [outer(net) for net in connections], params


def device_key(model, nets, params, where):
    if model not in KIT_DEVICES:
        raise RecordError(f"{where}: no power balance for model {model}")
    if len(nets) != len(KIT_DEVICES[model][0]):
        raise RecordError(f"{where}: {len(nets)} nets for {model}")
    if model == "npn13g2":
        return (model, *nets, params.get("nx", "1"))
    drain, gate, source, bulk = nets
    return model, gate, bulk, frozenset((drain, source)), spice_number(params["l"])


def match_group(schematic, extracted, pattern, where):
    """Extracted devices that stand for the schematic instances matching pattern: the same model, nets and size."""
    chosen = [device for device in schematic if fnmatch.fnmatchcase(device[0], pattern)]
    if not chosen:
        raise RecordError(f"{where}: no schematic instance {pattern}")
    wanted = {}
    for label, model, nets, params in chosen:
        key = device_key(model, nets, params, label)
        size = spice_number(params["w"]) if model != "npn13g2" else 1.0
        wanted[key] = wanted.get(key, 0.0) + size

    found = []
    for key, size in wanted.items():
        same = [device for device in extracted
                if device[1] in KIT_DEVICES and device_key(*device[1:], device[0]) == key]
        total = sum(spice_number(device[3]["w"]) if key[0] != "npn13g2" else 1.0 for device in same)
        if not same or not math.isclose(total, size, rel_tol=1e-6):
            raise RecordError(f"{where}: {pattern} is {size:g} in the schematic, the extracted netlist holds "
                              f"{total:g} on the same nets ({', '.join(device[0] for device in same) or 'none'})")
        found += same
    return found


def top_connections(run_deck, block):
    """Nets of a block's top-level instance, by its ports, from the run's deck and its cells."""
    cells, top = subcircuits(netlist_lines(run_deck))
    lines = [words for words in top if words[0] == block]
    if len(lines) != 1:
        raise RecordError(f"{run_deck}: {len(lines)} top-level instances {block}")
    _, connections, model, _ = instance(lines[0])
    if model not in cells or len(cells[model][0]) != len(connections):
        raise RecordError(f"{run_deck}: {block} calls {model}, not a subcircuit with {len(connections)} ports")
    return model, dict(zip(cells[model][0], connections)), cells


def probe_groups(folder):
    """Each group's devices in the run's extracted cells: kind, vector prefix, node voltages, substrate resistor."""
    cells_text = (folder / "cells.spice").read_text(encoding="ascii", errors="replace")
    for source in SOURCES.values():
        if f"* {source}" not in cells_text:
            raise RecordError(f"{folder / 'cells.spice'} does not hold '{source}'")

    groups = {}
    for group, (block, schematic_file, schematic_cell, pattern) in GROUPS.items():
        model, ports, cells = top_connections(folder / "run.sp", block)
        if model != schematic_cell:
            raise RecordError(f"{block} is {model}, {schematic_cell} expected")
        schematic = list(leaf_devices(subcircuits(netlist_lines(ROOT / schematic_file))[0], schematic_cell))
        extracted = list(leaf_devices(cells, model))
        devices = []
        for label, kind, nets, _ in match_group(schematic, extracted, pattern, f"{group} in {model}"):
            prefix = f"@{KIT_DEVICES[kind][1]}.{block}.{label}.{KIT_DEVICES[kind][2]}"
            if kind == "npn13g2":
                nodes = [None if ports.get(net, net) in GROUND else
                         f"v({ports[net]})" if net in ports else f"v({block}.{net})" for net in nets]
                nodes.insert(3, f"v({block}.{label}.{HBT_SUBSTRATE})")
                devices.append(("hbt", prefix, nodes, f"@r.{block}.{label}.{HBT_SUBSTRATE_RESISTOR}[i]"))
            else:
                devices.append(("mos", prefix, [], None))
        groups[group] = devices
    return groups


def vectors(groups):
    names = []
    for devices in groups.values():
        for kind, prefix, nodes, resistor in devices:
            outputs = MOS_OUTPUTS if kind == "mos" else HBT_CURRENTS
            names += [f"{prefix}[{output}]" for output in outputs] + [node for node in nodes if node]
            names += [resistor] if resistor else []
    return list(dict.fromkeys(names))


def probe_deck(text, names):
    """The run's deck with the devices' vectors saved and written beside the bench's own."""
    save = re.compile(r"(?m)^save out_i .*$")
    write = re.compile(r"(?m)^wrdata tone_sweep\.txt .*$")
    if len(save.findall(text)) != 1 or len(write.findall(text)) != 1:
        raise RecordError("the run's deck no longer has one save and one wrdata line of the sweep")
    listed = " ".join(names)
    text = save.sub(lambda match: f"{match.group(0)}\nsave {listed}", text)
    return write.sub(lambda match: f"{match.group(0)}\nwrdata {PROBES} {listed}", text)


def group_power(columns, devices):
    """Instantaneous dissipation of a group: channel and junctions for MOS, the whole device for HBT."""
    time = columns["time"]
    channel, junctions, total = (time * 0.0 for _ in range(3))
    for kind, prefix, nodes, resistor in devices:
        if kind == "mos":
            ids, vds, vsb, ijs, ijd = (columns[f"{prefix}[{output}]"] for output in MOS_OUTPUTS)
            channel = channel + ids * vds
            # the model reports vds, vsb and the junction currents in its own orientation, so the
            # source junction's bulk-source voltage is -vsb and the drain junction's is -(vsb + vds)
            junctions = junctions + ijs * -vsb + ijd * -(vsb + vds)
        else:
            base_i, emitter_i, substrate_i = (columns[f"{prefix}[{output}]"] for output in HBT_CURRENTS)
            collector_v, base_v, emitter_v, substrate_v, pin_v = (columns[node] if node else 0.0 for node in nodes)
            # the model's ic leaves out the parasitic pnp's base current and its is flows out of the
            # substrate, so the collector current is taken as the balance of the other three
            total = (total + base_i * (base_v - collector_v) + emitter_i * (emitter_v - collector_v)
                     - substrate_i * (substrate_v - collector_v) + columns[resistor] * (substrate_v - pin_v))
    return channel, junctions, total


def part_powers(columns, groups):
    bypass_channel, bypass_junctions, _ = group_power(columns, groups["bypass"])
    shunt_channel, shunt_junctions, _ = group_power(columns, groups["shunt"])
    return {"bypass_channel": bypass_channel, "bypass_junctions": bypass_junctions,
            "shunt_channel": shunt_channel, "shunt_junctions": shunt_junctions,
            "q1": group_power(columns, groups["q1"])[2], "q6": group_power(columns, groups["q6"])[2]}


def window_average(time, trace, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")
    return Integral(time, trace).over(start, stop) / (stop - start)


def available_w(emf):
    return (emf / 2) ** 2 / (2 * tone_sweep.SOURCE_OHM)


def bracket(pins, gains):
    """Indices of the levels around the 1 dB point, as the sweep's measure finds them."""
    index = tone_sweep.first_moved(gains)
    if index is None:
        raise MeasureError(f"the gain stays within 1 dB up to {pins[-1]:.2f} dBm")
    if gains[index] > gains[0]:
        raise MeasureError(f"the gain rose 1 dB at {pins[index]:.2f} dBm")
    return index - 1, index


def largest(rises):
    return max(rises, key=lambda part: rises[part])


def shares(folder, groups):
    """p1db, the bracketing levels and each part's rise over its share at the first level, in % of available power."""
    sweep = folder / tone_sweep.DATA_FILE
    pins, gains, _ = tone_sweep.level_gains(sweep)
    p1db, _, _ = tone_sweep.deviation_point(pins, gains)
    below, above = bracket(pins, gains)
    sweep_data = tone_sweep.read_wrdata(sweep)
    levels = tone_sweep.plateaus(sweep_data["time"], sweep_data["v(envelope)"], sweep)

    names = vectors(groups)
    columns = read_columns(folder / PROBES, ("time", *names))
    powers = part_powers(columns, groups)
    width = tone_sweep.CYCLES / tone_sweep.FREQUENCY

    def share(index):
        _, stop, emf = levels[index]
        return {part: 100 * window_average(columns["time"], trace, stop - width, stop) / available_w(emf)
                for part, trace in powers.items()}

    first = share(0)
    rises = [{part: value - first[part] for part, value in share(index).items()} for index in (below, above)]
    return p1db, pins[below], pins[above], rises[0], rises[1]


def log_errors(path):
    text = path.read_text(encoding="utf-8", errors="replace")
    return [line.strip() for line in text.splitlines()
            if re.search(r"^\s*(error|fatal)\b|error:|aborted|interrupted due to error|timestep too small|"
                         r"no such command|unable to open|undefined parameter|is not a valid", line, re.I)]


def signoff_figure(folder, name):
    path = folder / "post.log"
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as err:
        raise RecordError(f"cannot read {path}: {err}") from None
    values = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(values) != 1:
        raise RecordError(f"{path}: {len(values)} lines of {name}")
    return spice_number(values[0])


def run_corner(corner):
    out = WORK / corner
    command = ["signoff", "sim", str(CONFIG), BENCH, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out / "signoff")]
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    (ROOT / out / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} exited {result.returncode}: "
                          + " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:]))
    run = ROOT / out / "signoff" / "spec" / BENCH / corner
    p1db_signoff = signoff_figure(run, "p1db_dbm")

    groups = probe_groups(run)
    probe = ROOT / out / "probe"
    shutil.rmtree(probe, ignore_errors=True)
    probe.mkdir()
    shutil.copy(run / "cells.spice", probe)
    (probe / "run.sp").write_text(probe_deck((run / "run.sp").read_text(encoding="ascii"), vectors(groups)))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / out / "signoff" / "spice"), PDK="ihp-sg13g2")
    with open(probe / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=probe, env=environment,
                              stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    errors = log_errors(probe / "run.log")
    if done.returncode != 0 or errors:
        raise RecordError(f"{probe / 'run.log'}: exit {done.returncode} {' | '.join(errors[:2])}")
    require_klu(probe / "run.log")

    p1db, below, above, rises_below, rises_above = shares(probe, groups)
    if abs(p1db - p1db_signoff) > AGREEMENT_DB:
        raise RecordError(f"{corner}: the run with saves gives p1db {p1db:.4f} dBm, signoff's run {p1db_signoff:.4f}")
    row = {"corner": corner, "p1db_low_dbm": f"{p1db_signoff:.2f}", "below_dbm": f"{below:.0f}",
           "above_dbm": f"{above:.0f}"}
    for part in PARTS:
        # adding 0.0 turns a rounded -0.0 into 0.0
        row[f"{part}_below_pct"] = f"{round(rises_below[part], 2) + 0.0:.2f}"
        row[f"{part}_above_pct"] = f"{round(rises_above[part], 2) + 0.0:.2f}"
    row["largest_above"] = largest(rises_above)
    print(f"{corner}: p1db {p1db_signoff:.2f} dBm, largest rise at {above:.0f} dBm {row['largest_above']}", flush=True)
    return row


def configured_corners():
    return [corner["name"] for corner in read_toml(ROOT / CONFIG, ROOT).get("corner", [])]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="these corners, with commas between them, printed and not recorded")
    args = parser.parse_args()
    corners = args.corner.split(",") if args.corner else configured_corners()

    def attempt(corner):
        try:
            return run_corner(corner)
        except (RecordError, MeasureError, OSError, subprocess.TimeoutExpired) as err:
            print(f"{corner}: {err}", file=sys.stderr, flush=True)
            return None

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        rows = list(pool.map(attempt, corners))
    if None in rows:
        return 1

    fields = list(rows[0])
    if args.corner:
        writer = csv.DictWriter(sys.stdout, fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
        return 0
    with open(ROOT / OUTPUT, "w", newline="", encoding="ascii") as handle:
        handle.write("# generated by python3 runs/p1db_low_devices.py (make p1db-devices) on the configured netlists "
                     "(reduced extraction of the core, signoff's extraction of the gain switch): "
                     f"signoff sim {CONFIG} {BENCH} --corner CORNER --samples 0 -j 1, {JOBS} at a time, then the same "
                     "deck by ngspice with the devices' currents saved; rises are over the -10 dBm share, "
                     "in % of the available power; the bypass junctions' figures are not relied on, because "
                     "ngspice's junction current of one bypass finger stays constant over the whole run at ff_hot\n")
        writer = csv.DictWriter(handle, fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
