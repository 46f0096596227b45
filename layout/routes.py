import math
import os
import re

ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
FEEDS = ("end", "along")

CONDUCTOR = re.compile(r"^\s*CONDUCTOR\s+(\S+)\s*\{([^{}]*)\}\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RouteError(Exception):
    pass


class Block:
    """A drawn block's rf pins in the port order of its routes subcircuit, and the element order."""

    def __init__(self, cell, pins, order, inner):
        if sorted(pins) != sorted(order):
            raise ValueError(f"{cell}: pins {pins} and element order {order} differ")
        self.cell, self.pins, self.order, self.inner = cell, list(pins), list(order), inner
        self.subcircuit = f"{cell}_routes"
        self.output = f"build/routes/{cell}_routes.spice"


CORE = Block("lna_core", ["rf_in", "rf_out", "emit", "fb", "tank", "vsw"],
             ["emit", "fb", "tank", "vsw", "rf_in", "rf_out"], "core")
SWITCH = Block("gain_switch", ["rf_in", "rf_out", "shunt_top", "match_foot", "shunt_foot"],
               ["rf_in", "shunt_top", "match_foot", "shunt_foot", "rf_out"], "switch")
# the macro's links: the rf_in pin's lead onto the switch's rf_in pin, the link from there up to the
# core's rf_in lead, and from the rf_out pin the stub to the core's rf_out and the bypass line down
# to the switch's rf_out; each inner end is the leaf's side
MACRO = Block("lna_macro", ["rf_in", "core_in", "core_out", "bypass"], ["rf_in", "core_in", "core_out", "bypass"],
              "leaf")
BLOCKS = {block.cell: block for block in (CORE, SWITCH, MACRO)}


def kit_itf():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RouteError("PDK_ROOT is not set, so the kit's itf file cannot be found")
    return os.path.join(root, ITF)


def read_conductors(path):
    """Thickness (um) and sheet resistance (ohm) of every CONDUCTOR line."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise RouteError(f"cannot read {path}: {err}") from None

    conductors = {}
    for number, line in enumerate(lines, start=1):
        if not line.lstrip().upper().startswith("CONDUCTOR"):
            continue
        where = f"{path}:{number}"
        match = CONDUCTOR.match(line)
        if not match:
            raise RouteError(f"{where}: CONDUCTOR line not understood: {line.strip()!r}")
        name, body = match.groups()
        fields = {}
        for item in body.split():
            key, equals, value = item.partition("=")
            if not equals or not key or not value:
                raise RouteError(f"{where}: field {item!r} of {name} is not KEY=VALUE")
            fields[key.upper()] = value
        values = []
        for key in ("THICKNESS", "RPSQ"):
            if key not in fields:
                raise RouteError(f"{where}: {name} has no {key}")
            if not NUMBER.fullmatch(fields[key]):
                raise RouteError(f"{where}: {key} of {name} is {fields[key]!r}, not a number")
            value = float(fields[key])
            if not math.isfinite(value) or value <= 0:
                raise RouteError(f"{where}: {key} of {name} is {fields[key]}, not a positive value")
            values.append(value)
        if name in conductors:
            raise RouteError(f"{where}: {name} is given twice")
        conductors[name] = tuple(values)
    if not conductors:
        raise RouteError(f"{path}: no CONDUCTOR line")
    return conductors


def bar_inductance(length, width, thickness):
    """Partial self-inductance in henry of a straight bar, sizes in um (Grover)."""
    for name, value in (("length", length), ("width", width), ("thickness", thickness)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"bar {name} must be a positive size, not {value!r}")
    l = length * 1e-4
    section = (width + thickness) * 1e-4
    nanohenry = 2 * l * (math.log(2 * l / section) + 0.5 + section / (3 * l))
    return nanohenry * 1e-9


class Segment:
    def __init__(self, layer, length, width, fed="end", centre=False):
        if fed not in FEEDS:
            raise ValueError(f"feed {fed!r} is neither 'end' nor 'along'")
        for name, value in (("length", length), ("width", width)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"segment {name} must be a positive size, not {value!r}")
        self.layer, self.length, self.width = layer, float(length), float(width)
        self.fed, self.centre = fed, centre

    def effective_length(self):
        # a bus fed evenly along its length acts as a third of it
        length = self.length / 2 if self.centre else self.length
        return length / 3 if self.fed == "along" else length

    def branches(self):
        # two equal halves that meet at a centre feed act in parallel
        return 2 if self.centre else 1

    def inductance(self, conductors):
        thickness, _ = conductor(conductors, self.layer)
        return bar_inductance(self.effective_length(), self.width, thickness) / self.branches()

    def resistance(self, conductors):
        _, sheet = conductor(conductors, self.layer)
        return sheet * self.effective_length() / self.width / self.branches()

    def describe(self):
        feed = "fed along" if self.fed == "along" else "fed at an end"
        halves = ", two halves from the centre" if self.centre else ""
        return f"{self.layer} {self.length:g} by {self.width:g} um, {feed}{halves}"


def conductor(conductors, layer):
    if layer not in conductors:
        raise RouteError(f"the itf file has no CONDUCTOR {layer}")
    return conductors[layer]


class Route:
    def __init__(self, net, segments):
        if not segments:
            raise RouteError(f"route {net} has no drawn segment")
        self.net, self.segments = net, list(segments)

    # series segments add; the mutual inductance between them and the vias' resistance
    # are left out
    def inductance(self, conductors):
        return sum(segment.inductance(conductors) for segment in self.segments)

    def resistance(self, conductors):
        return sum(segment.resistance(conductors) for segment in self.segments)


def segment_from_box(layer, x1, y1, x2, y2, fed="end", centre=False, axis=None):
    """A segment from a drawn rectangle in um; the current runs along axis, or the longer side."""
    dx, dy = abs(x2 - x1), abs(y2 - y1)
    if axis is None:
        axis = "x" if dx >= dy else "y"
    if axis not in ("x", "y"):
        raise ValueError(f"axis {axis!r} is neither 'x' nor 'y'")
    length, width = (dx, dy) if axis == "x" else (dy, dx)
    return Segment(layer, length, width, fed, centre)


def decimal(value):
    # four significant digits without an exponent, which every spice reads
    digits = max(0, 3 - math.floor(math.log10(value)))
    return f"{value:.{digits}f}"


def subcircuit(routes, conductors, source, block):
    by_net = {route.net: route for route in routes}
    missing = [net for net in block.order if net not in by_net]
    if missing:
        raise RouteError(f"no route drawn for {', '.join(missing)}")
    extra = sorted(set(by_net) - set(block.order))
    if extra:
        raise RouteError(f"routes {', '.join(extra)} are not rf pins of {block.cell}")

    ports = " ".join(block.pins + [f"{pin}_{block.inner}" for pin in block.pins])
    lines = [f"* generated by {source} with layout/routes.py from the drawn route rectangles; remake with make routes",
             f".subckt {block.subcircuit} {ports}"]
    for net in block.order:
        route = by_net[net]
        inductance = route.inductance(conductors)
        resistance = route.resistance(conductors)
        if not inductance > 0 or not resistance > 0:
            raise RouteError(f"route {net} gives L = {inductance} H and R = {resistance} ohm")
        lines.append(f"* {net}: " + "; ".join(segment.describe() for segment in route.segments))
        lines.append(f"l_{net} {net} {net}_mid {decimal(inductance * 1e9)}n")
        lines.append(f"r_{net} {net}_mid {net}_{block.inner} {decimal(resistance)}")
    lines.append(f".ends {block.subcircuit}")
    return "\n".join(lines) + "\n"


def write(routes, path, source, block, itf=None):
    conductors = read_conductors(itf or kit_itf())
    text = subcircuit(routes, conductors, source, block)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return text
