import argparse
import hashlib
import os
import re
import sys
from decimal import Decimal
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")
SUMMED = {"w", "ng", *JUNCTIONS}

SCALE = {"": 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")
HASH_LINE = re.compile(r"\*\s+gds\s+(\S+)\s+sha256\s+([0-9a-f]{64}),\s+dates\s+zeroed\s*")

# gds record types
HEADER, BGNLIB, ENDLIB, BGNSTR = 0x00, 0x01, 0x04, 0x05


class ReductionError(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ReductionError(f"{where}: {text!r} is not a number")
    return Decimal(match.group(1)).scaleb(SCALE[match.group(2) or ""])


def spice_value(value, exponent, suffix):
    text = format(value.scaleb(-exponent).normalize(), "f")
    return text + suffix


def drawing_hash(path):
    """sha256 of a GDS stream's records up to ENDLIB, with the dates of BGNLIB and BGNSTR zeroed.

    KLayout writes the time of writing into those records, so two builds of one drawing differ
    in their bytes but not in this hash.
    """
    try:
        data = Path(path).read_bytes()
    except OSError as err:
        raise ReductionError(f"cannot read {path}: {err.strerror}") from None
    digest = hashlib.sha256()
    position = 0
    kind = None
    while kind != ENDLIB:
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4 or length % 2 or position + length > len(data) or (position == 0 and data[2] != HEADER):
            raise ReductionError(f"{path} is not a GDS stream (record at byte {position})")
        kind = data[position + 2]
        record = data[position:position + length]
        if kind in (BGNLIB, BGNSTR):
            record = record[:4] + bytes(length - 4)
        digest.update(record)
        position += length
    return digest.hexdigest()


class Device:
    def __init__(self, lines, where):
        self.lines = lines
        self.where = where
        words = " ".join(line.lstrip("+") if index else line for index, line in enumerate(lines)).split()
        self.name = words[0]
        positional = []
        self.parameters = {}
        self.order = []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value or key.lower() in self.parameters:
                    raise ReductionError(f"{where}: parameter {word!r} not understood")
                self.parameters[key.lower()] = value
                self.order.append(key.lower())
            elif self.parameters:
                raise ReductionError(f"{where}: {word!r} follows the parameters")
            else:
                positional.append(word)
        self.letter = self.name[0].lower()
        if not self.letter.isalpha():
            raise ReductionError(f"{where}: {self.name!r} is no device")

        if self.letter == "x":
            if len(positional) < 2:
                raise ReductionError(f"{where}: instance {self.name} has no nets or no subcircuit")
            self.model = positional[-1]
            self.nets = positional[:-1]
            self.values = {key: number(value, f"{where}: {key}") for key, value in self.parameters.items()}
        elif self.letter in "cr":
            if len(positional) != 3:
                raise ReductionError(f"{where}: {self.name} needs two nets and a value")
            self.model = None
            self.nets = positional[:2]
            self.value = number(positional[2], f"{where}: {self.name}")
            self.values = {key: number(value, f"{where}: {key}") for key, value in self.parameters.items()}
        elif len(positional) < 2:
            raise ReductionError(f"{where}: {self.name} has no nets")

    def is_mos(self):
        if self.letter != "x" or self.model.lower() not in MOS_MODELS:
            return False
        if len(self.nets) != 4:
            raise ReductionError(f"{self.where}: {self.model} {self.name} has {len(self.nets)} nets, not 4")
        for key in ("w", *JUNCTIONS):
            if self.values.get(key, Decimal(1)) < 0:
                raise ReductionError(f"{self.where}: {self.name} has a negative {key}")
        fingers = self.values.get("ng", Decimal(1))
        if fingers < 1 or fingers != fingers.to_integral_value():
            raise ReductionError(f"{self.where}: ng of {self.name} is no whole number of fingers")
        return True

    def merge_key(self):
        """Fingers with equal keys are one device, or None for a device kept as written."""
        if not self.is_mos() or "m" in self.values or not {"w", *JUNCTIONS} <= set(self.values):
            return None
        drain, gate, source, bulk = (net.lower() for net in self.nets)
        fixed = tuple(sorted((key, value) for key, value in self.values.items() if key not in SUMMED))
        finger_width = self.values["w"] / self.values.get("ng", Decimal(1))
        return self.model.lower(), gate, bulk, tuple(sorted((drain, source))), finger_width, fixed


def merged_line(fingers):
    first = fingers[0]
    drain, gate, source, bulk = first.nets
    width = sum(finger.values["w"] for finger in fingers)
    count = sum(finger.values.get("ng", Decimal(1)) for finger in fingers)

    # areas and perimeters go to the node they sit on, whichever way round a finger was written
    junctions = dict.fromkeys(JUNCTIONS, Decimal(0))
    for finger in fingers:
        same = finger.nets[0].lower() == drain.lower()
        for key in JUNCTIONS:
            side = key if same else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
            junctions[side] += finger.values[key]

    sizes = [f"w={spice_value(width, -6, 'u')}"]
    if "l" in first.parameters:
        sizes.append(f"l={first.parameters['l']}")
    sizes.append(f"ng={int(count)}")
    sizes += [f"{key}={spice_value(junctions[key], -12, 'p')}" for key in ("ad", "as")]
    sizes += [f"{key}={spice_value(junctions[key], -6, 'u')}" for key in ("pd", "ps")]
    sizes += [f"{key}={first.parameters[key]}" for key in first.order if key not in SUMMED | {"l"}]
    return " ".join([first.name, drain, gate, source, bulk, first.model, *sizes])


def read_netlist(path, cell):
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as err:
        raise ReductionError(f"cannot read netlist {path}: {err}") from None
    if not text.strip():
        raise ReductionError(f"{path} is empty")

    # signoff extract copies the project's own netlist here while the cell has its extracted key, and
    # reducing that copy would stamp an earlier drawing's netlist with the new GDS's hash
    title = text.lstrip().splitlines()[0]
    if not title.startswith("*") or "extracted by Magic" not in title:
        raise ReductionError(f"{path} does not start as Magic's netlist ('* {cell}, extracted by Magic'): {title!r}")

    # logical lines, each with its continuation lines
    statements = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not statements or not statements[-1][1][0].strip() or statements[-1][1][0].startswith("*"):
                raise ReductionError(f"{path}:{line_number}: continuation line without a device")
            statements[-1][1].append(line)
        else:
            statements.append((line_number, [line]))

    items = []
    state = "before"
    for line_number, lines in statements:
        where = f"{path}:{line_number}"
        words = lines[0].split()
        if not words or words[0].startswith("*"):
            items.append(lines)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if state != "before":
                raise ReductionError(f"{where}: a second .subckt")
            if len(words) < 2 or words[1] != cell:
                raise ReductionError(f"{where}: subcircuit {' '.join(words[1:2]) or '(unnamed)'} is not {cell}")
            state = "inside"
            items.append(lines)
        elif keyword == ".ends":
            if state != "inside":
                raise ReductionError(f"{where}: .ends without .subckt")
            state = "after"
            items.append(lines)
        elif keyword.startswith("."):
            if state != "inside" and keyword != ".end":
                raise ReductionError(f"{where}: {words[0]} outside the subcircuit")
            items.append(lines)
        elif state != "inside":
            raise ReductionError(f"{where}: device line outside the subcircuit {cell}")
        else:
            items.append(Device(lines, where))

    if state == "before":
        raise ReductionError(f"{path}: no .subckt {cell}")
    if state == "inside":
        raise ReductionError(f"{path}: no .ends for {cell}")
    return items


def reduce(items):
    groups = {}
    for item in items:
        if isinstance(item, Device):
            key = item.merge_key()
            if key is not None:
                groups.setdefault(key, []).append(item)

    leaders = {id(fingers[0]): fingers for fingers in groups.values() if len(fingers) > 1}
    followers = {id(finger) for fingers in leaders.values() for finger in fingers[1:]}
    lines = []
    for item in items:
        if not isinstance(item, Device):
            lines += item
        elif id(item) in leaders:
            lines.append(merged_line(leaders[id(item)]))
        elif id(item) not in followers:
            lines += item.lines
    return lines, list(leaders.values())


def capacitance(items):
    return sum((item.value for item in items if isinstance(item, Device) and item.letter == "c"), Decimal(0))


def write_reduced(cell, netlist, gds, output):
    if re.search(r"\s", str(gds)):
        raise ReductionError(f"GDS path {gds!r} holds white space")
    if not Path(gds).is_file() or Path(gds).stat().st_size == 0:
        raise ReductionError(f"GDS {gds} is missing or empty")
    if Path(netlist).is_file() and Path(netlist).stat().st_mtime < Path(gds).stat().st_mtime:
        raise ReductionError(f"{netlist} is older than {gds}, so it was extracted from an earlier drawing")
    digest = drawing_hash(gds)
    items = read_netlist(netlist, cell)
    lines, merged = reduce(items)

    stamp = [f"* reduced by layout/reduce_extraction.py from {netlist}", f"* gds {gds} sha256 {digest}, dates zeroed"]
    position = 1 if lines and lines[0].startswith("*") else 0
    lines[position:position] = stamp

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    partial = Path(f"{output}.partial")
    partial.write_text("\n".join(lines) + "\n", encoding="ascii")
    os.replace(partial, output)

    devices = sum(isinstance(item, Device) for item in items)
    fingers = sum(len(group) for group in merged)
    return devices, devices - fingers + len(merged), len(merged), capacitance(items)


def subcircuits(path):
    """Each subcircuit's lines without comments, spacing or case, by name."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as err:
        raise ReductionError(f"cannot read {path}: {err}") from None
    found = {}
    body = None
    for line in text.lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1:
            body = found.setdefault(words[1], [])
        if body is not None:
            body.append(" ".join(words))
        if words[0] == ".ends":
            body = None
    return found


def stale(paths, netlist=None):
    simulated = subcircuits(netlist) if netlist else {}
    count = 0
    for path in paths:
        try:
            with open(path, encoding="ascii") as handle:
                comments = [line for line in handle if line.startswith("*")]
        except (OSError, UnicodeDecodeError) as err:
            raise ReductionError(f"cannot read {path}: {err}") from None
        if netlist:
            for name, body in subcircuits(path).items():
                if simulated.get(name) != body:
                    raise ReductionError(f"subcircuit {name} of {netlist} is not the one in {path}")
        found = [match for match in map(HASH_LINE.fullmatch, comments) if match]
        if len(found) != 1:
            count_text = "no" if not found else "more than one"
            raise ReductionError(f"{path}: {count_text} '* gds PATH sha256 HASH, dates zeroed' line")
        gds, recorded = found[0].groups()
        if drawing_hash(gds) != recorded:
            print(f"reduce_extraction: {path} was reduced from another {gds}", file=sys.stderr)
            count += 1
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Merge the fingers of each MOS in Magic's netlist of a cell into one instance, "
                    "or check reduced netlists against the GDS they came from.")
    parser.add_argument("cell", nargs="?", help="cell to reduce")
    parser.add_argument("--netlist", help="Magic's netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--gds", help="layout the netlist came from (default build/gds/CELL.gds)")
    parser.add_argument("--output", help="reduced netlist (default build/reduced/CELL.spice)")
    parser.add_argument("--check", nargs="+", metavar="NETLIST",
                        help="print stale_netlists, the count of reduced netlists whose GDS has changed")
    parser.add_argument("--simulated", metavar="NETLIST",
                        help="with --check, the netlist that the benches simulate ($SIGNOFF_NETLIST), "
                             "which must hold each checked subcircuit as reduced")
    args = parser.parse_args(argv)
    if bool(args.cell) == bool(args.check) or (args.simulated and not args.check):
        parser.error("give a cell to reduce or --check with reduced netlists")

    if args.check:
        try:
            count = stale(args.check, args.simulated)
        except ReductionError as err:
            print(f"reduce_extraction: {err}", file=sys.stderr)
            return 1
        print(f"stale_netlists = {count}")
        return 0

    netlist = args.netlist or f"build/extracted/{args.cell}.spice"
    gds = args.gds or f"build/gds/{args.cell}.gds"
    output = args.output or f"build/reduced/{args.cell}.spice"
    try:
        devices, kept, merged, total = write_reduced(args.cell, netlist, gds, output)
    except ReductionError as err:
        # a reduced netlist left from an earlier drawing must not outlive a failed reduction
        Path(output).unlink(missing_ok=True)
        print(f"reduce_extraction: {err}", file=sys.stderr)
        return 1
    print(f"{output}: {devices} devices written as {kept}, {merged} merged, "
          f"{spice_value(total, -15, ' fF')} of capacitance as extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
