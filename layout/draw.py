import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

sys.path.insert(0, ROOT)
from layout import routes  # noqa: E402


# sizes read from the schematic

def spice_sizes(name):
    sizes = {}
    with open(os.path.join(ROOT, "cells", name)) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            params = dict(re.findall(r"(\w+)=(\S+)", line))
            sizes[fields[0].lower()] = params
    return sizes


def resistor(cell, device):
    params = spice_sizes(cell)[device]
    return {"w": params["w"], "l": params["l"], "b": "0"}


def mos_params(cell, device):
    params = spice_sizes(cell)[device]
    return {"w": params["w"], "l": params["l"], "ng": params["ng"]}


def npn_params(cell, device):
    return {"Nx": int(spice_sizes(cell)[device]["Nx"])}


# the kit's layers, cuts and spacings

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64, "TopMetal2": 2.0, "GatPoly": 0.18}

# cut below each metal: name, size, pitch, enclosure by the lower and the upper metal
CUTS = {
    "Metal2": ("Via1", 0.19, 0.48, 0.06, 0.06),
    "Metal3": ("Via2", 0.19, 0.48, 0.06, 0.06),
    "Metal4": ("Via3", 0.19, 0.48, 0.06, 0.06),
    "Metal5": ("Via4", 0.19, 0.48, 0.06, 0.06),
    "TopMetal1": ("TopVia1", 0.42, 0.84, 0.1, 0.42),
    "TopMetal2": ("TopVia2", 0.9, 1.96, 0.5, 0.5),
}
LEAST = {"TopMetal1": 2.0, "TopMetal2": 2.0}


def snap(value):
    return round(value * 200) / 200


def um(value):
    return int(round(value * 1000))


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1 = snap(min(x1, x2)), snap(min(y1, y2))
        self.x2, self.y2 = snap(max(x1, x2)), snap(max(y1, y2))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def least(self, size):
        dx = max(0.0, (size - self.width) / 2)
        dy = max(0.0, (size - self.height) / 2)
        return self.grown(dx, dy)

    def overlap(self, other):
        return Box(max(self.x1, other.x1), max(self.y1, other.y1),
                   min(self.x2, other.x2), min(self.y2, other.y2))

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.nets = {}
        self.segments = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = Box(x1, y1, x2, y2)
        shape = pya.Box(um(box.x1), um(box.y1), um(box.x2), um(box.y2))
        self.top.shapes(self.layer(layer)).insert(shape)
        if net is not None:
            self.nets.setdefault((layer, net), pya.Region()).insert(shape)
        return box

    def box(self, layer, box, net=None):
        return self.rect(layer, box.x1, box.y1, box.x2, box.y2, net)

    def route(self, net, box, layer, fed="end", centre=False, axis=None, name=None):
        # a rectangle that carries the rf current of a pin's route, which must lie on drawn metal of its net;
        # name files it under a route other than the net's, for a net with branches
        drawn = self.nets.get((layer, net), pya.Region())
        piece = pya.Region(pya.Box(um(box.x1), um(box.y1), um(box.x2), um(box.y2)))
        if not (piece - drawn).is_empty():
            raise RuntimeError(f"route {name or net}: {box} is not drawn on {layer}")
        segment = routes.segment_from_box(layer, box.x1, box.y1, box.x2, box.y2, fed, centre, axis)
        self.segments.setdefault(name or net, []).append(segment)
        return box

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, name, params, x, y, rotation=0, mirror=False):
        cell = self.pcell(name, params)
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Device(self, cell, trans)

    def cuts(self, level, region):
        name, size, pitch, _, _ = CUTS[level]
        columns = int((region.width - size) / pitch + 1e-6) + 1
        rows = int((region.height - size) / pitch + 1e-6) + 1
        if region.width < size - 1e-6 or region.height < size - 1e-6:
            raise RuntimeError(f"no room for {name} in {region}")
        x0 = snap(region.cx - ((columns - 1) * pitch + size) / 2)
        y0 = snap(region.cy - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.rect(name, x, y, x + size, y + size)

    def stack(self, net, box, bottom, top, upper=None):
        # metal on every level from bottom to top, with the cuts between; the
        # thick levels take upper (or box) grown to their least width
        low, high = METALS.index(bottom), METALS.index(top)
        previous = None
        for level in METALS[low:high + 1]:
            area = box
            if upper is not None and level in ("Metal5", "TopMetal1", "TopMetal2"):
                area = upper
            area = area.least(LEAST.get(level, 0.0))
            self.box(level, area, net)
            if previous is not None:
                _, _, _, below, above = CUTS[level]
                region = Box(max(previous.x1 + below, area.x1 + above),
                             max(previous.y1 + below, area.y1 + above),
                             min(previous.x2 - below, area.x2 - above),
                             min(previous.y2 - below, area.y2 - above))
                self.cuts(level, region)
            previous = area
        return box

    def via(self, net, box, bottom, top):
        # cuts only, into metal drawn elsewhere
        low, high = METALS.index(bottom), METALS.index(top)
        for level in METALS[low + 1:high + 1]:
            _, _, _, below, above = CUTS[level]
            self.cuts(level, box.grown(-max(below, above)))

    def label(self, layer, box, text):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(
            pya.Text(text, pya.Trans(um(box.cx), um(box.cy))))
        self.top.shapes(self.layout.layer(number, 2)).insert(
            pya.Box(um(box.x1), um(box.y1), um(box.x2), um(box.y2)))

    def shorts(self):
        # drawn wires of different nets closer than the layer's spacing
        found = []
        names = sorted({net for _, net in self.nets})
        for layer in METALS:
            regions = {net: self.nets[(layer, net)].merged() for net in names if (layer, net) in self.nets}
            items = list(regions.items())
            for index, (net, region) in enumerate(items):
                for other, other_region in items[index + 1:]:
                    near = region.sized(um(SPACE[layer] / 2 - 0.001)) & other_region.sized(um(SPACE[layer] / 2 - 0.001))
                    for piece in near.each():
                        box = piece.bbox()
                        found.append(f"{layer}: {net} and {other} near ({box.left / 1000:.2f}, {box.bottom / 1000:.2f})")
        return found


class Device:
    def __init__(self, canvas, cell, trans):
        self.canvas, self.cell, self.trans = canvas, cell, trans

    def boxes(self, layer, purpose=None):
        number, datatype = LAYERS[layer]
        index = self.canvas.layout.find_layer(number, datatype if purpose is None else purpose)
        if index is None:
            return []
        found = []
        for shape in self.cell.shapes(index).each():
            if shape.is_box() or shape.is_polygon():
                dbox = shape.dbbox().transformed(self.trans)
                found.append(Box(dbox.left, dbox.bottom, dbox.right, dbox.top))
        return found

    def local(self, box):
        point = self.trans.inverted() * pya.DPoint(box.cx, box.cy)
        return point.x, point.y

    def bbox(self):
        dbox = self.cell.dbbox().transformed(self.trans)
        return Box(dbox.left, dbox.bottom, dbox.right, dbox.top)

    def pins(self):
        return self.boxes("Metal1", 2)


def resistor_pins(device):
    # first the pin at the body's start, then the one at its end
    pins = sorted(device.pins(), key=lambda box: device.local(box)[1])
    if len(pins) != 2:
        raise RuntimeError("resistor without two pins")
    return pins


def npn_terminals(device):
    # collector strip above the base strip in the cell's own frame; emitters join on Metal2
    collector, base = sorted(device.pins(), key=lambda box: -device.local(box)[1])
    emitter = device.boxes("Metal2")[0]
    return collector, base, emitter


def mos_strips(device):
    strips = [box for box in device.boxes("Metal1") if box.height > 0.5 or box.width > 0.5]
    return sorted(strips, key=lambda box: device.local(box)[0])


def cap_plates(device):
    # plus is the top plate on TopMetal1, minus the bottom plate on Metal5
    return device.boxes("TopMetal1")[0], device.boxes("Metal5")[0]



def cmim(canvas, x, y, w, l):
    device = canvas.place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    return cap_plates(device)


def ground_ring(canvas, width, height):
    """ptap1 ties and a Metal1 and Metal2 ring, 4 um wide, 2 um inside a block's outline."""
    canvas.place("ptap1", {"w": f"{width - 4.0:g}u", "l": "4u"}, 2.0, 2.0)
    canvas.place("ptap1", {"w": f"{width - 4.0:g}u", "l": "4u"}, 2.0, height - 6.0)
    canvas.place("ptap1", {"w": "4u", "l": f"{height - 13.0:g}u"}, 2.0, 6.5)
    canvas.place("ptap1", {"w": "4u", "l": f"{height - 13.0:g}u"}, width - 6.0, 6.5)
    for layer in ("Metal1", "Metal2"):
        canvas.rect(layer, 2.0, 2.0, width - 2.0, 6.0, "gnd")
        canvas.rect(layer, 2.0, height - 6.0, width - 2.0, height - 2.0, "gnd")
        canvas.rect(layer, 2.0, 2.0, 6.0, height - 2.0, "gnd")
        canvas.rect(layer, width - 6.0, 2.0, width - 2.0, height - 2.0, "gnd")


def save(canvas, source):
    # the gds and the routes subcircuit of the canvas's block; a short or a route
    # that can't be written fails the build after both are written where possible
    name = canvas.top.name
    problems = canvas.shorts()
    for line in problems:
        print(line, file=sys.stderr)
    output = os.path.join(ROOT, "build/gds", f"{name}.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    canvas.layout.write(output)
    print(f"wrote {output}")

    block = routes.BLOCKS[name]
    drawn = [routes.Route(net, segments) for net, segments in canvas.segments.items()]
    output = os.path.join(ROOT, block.output)
    try:
        routes.write(drawn, output, source, block)
    except routes.RouteError as err:
        print(f"routes: {err}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote {output}")
    if problems:
        sys.exit(1)
