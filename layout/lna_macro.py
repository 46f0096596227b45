import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout import lef  # noqa: E402
from layout.draw import LAYERS, METALS, ROOT, Box, Canvas, save, um  # noqa: E402

# the switch sits below the core, its top edge GAP under the core's bottom edge
GAP = 20.0

# the core's enable comes from this lead of the switch
CORE_ENABLE = "en_core"

# bypass line: TopMetal2 along the middle of the gap, then up beside the core's right edge
BYPASS_WIDTH = 10.0
BYPASS_CLEARANCE = 5.0

# en_core on Metal3 and vcc on Metal4 up the left side, outside the core
ENABLE_X = -13.0
SUPPLY_X = -9.0
SUPPLY_WIDTH = 4.0
# vcc enters over the left end of the core's TopMetal2 band
SUPPLY_ENTRY = (61.0, 67.0)
LEFT = -15.0

# ground straps across the gap, over both rings, which reach RING in from each leaf's edge
STRAPS = (2.0, 146.0, 290.0)
RING = 6.0

# en, gain and iref leave on dc lines to the right edge, below the bypass line's corner
DC_WIDTH = 2.0
DC_PITCH = 10.0
PIN_DEPTH = 5.0
# iref drops on Metal4 beside the switch after a run above the core's ground ring
IREF_RUN_Y = 8.0
IREF_DROP_X = 298.0

# pins that the macro takes from each leaf under the same name
CORE_PINS = ("emit", "fb", "tank", "vsw")
SWITCH_PINS = ("shunt_top", "match_foot", "shunt_foot")

# direction and use of every pin in the schematic's port order, and the pins that must reach an edge;
# the inductor pins stay inside, where the inductors are placed over them
PORTS = {
    "rf_in": ("INPUT", "ANALOG"), "rf_out": ("OUTPUT", "ANALOG"), "vcc": ("INOUT", "POWER"),
    "gnd": ("INOUT", "GROUND"), "iref": ("INPUT", "ANALOG"), "en": ("INPUT", "SIGNAL"),
    "gain": ("INPUT", "SIGNAL"), "emit": ("INOUT", "ANALOG"), "fb": ("OUTPUT", "ANALOG"),
    "tank": ("INOUT", "ANALOG"), "vsw": ("OUTPUT", "ANALOG"), "shunt_top": ("INOUT", "ANALOG"),
    "match_foot": ("INOUT", "ANALOG"), "shunt_foot": ("INOUT", "ANALOG"),
}
EDGE_PINS = ("rf_in", "rf_out", "vcc", "gnd", "iref", "en", "gain")


def read(name):
    source = pya.Layout()
    source.read(os.path.join(ROOT, "build/gds", f"{name}.gds"))
    cell = source.cell(name)
    if cell is None:
        raise RuntimeError(f"build/gds/{name}.gds has no cell {name}")
    return source, cell


def leaf_pins(source, cell, x, y):
    # each label's text and the pin box under it, in the macro's frame
    pins = {}
    for metal in METALS:
        number = LAYERS[metal][0]
        texts, boxes = source.find_layer(number, 25), source.find_layer(number, 2)
        if texts is None:
            continue
        for shape in cell.shapes(texts).each():
            if not shape.is_text():
                continue
            point = pya.Point(shape.text.x, shape.text.y)
            found = [box.box for box in cell.shapes(boxes).each() if box.is_box() and box.box.contains(point)] \
                if boxes is not None else []
            name = shape.text.string
            if len(found) != 1 or name in pins:
                raise RuntimeError(f"{cell.name}: pin {name} on {metal} is not one labelled box")
            box = found[0]
            pins[name] = (metal, Box(box.left / 1000 + x, box.bottom / 1000 + y, box.right / 1000 + x,
                                     box.top / 1000 + y))
    return pins


def place(canvas, cell, x, y):
    # The leaf is copied in as a tree from its own layout, so that the two leaves' pcell variants
    # of one name stay apart. Its labels are dropped: the core's en is the macro's en_core, so the
    # macro labels its own pins in the top cell.
    copy = canvas.layout.create_cell(cell.name)
    copy.copy_tree(cell)
    for metal in METALS:
        for purpose in (25, 2):
            index = canvas.layout.find_layer(LAYERS[metal][0], purpose)
            if index is not None:
                copy.shapes(index).clear()
    canvas.top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(x, y)))
    bbox = cell.dbbox()
    return Box(bbox.left + x, bbox.bottom + y, bbox.right + x, bbox.top + y)


def lead_bottom(source, cell, metal, box):
    # lowest edge of the leaf's metal under a pin box, for a leaf placed at the origin
    region = pya.Region(cell.begin_shapes_rec(source.find_layer(*LAYERS[metal])))
    probe = pya.Region(pya.Box(int(box.x1 * 1000), int(box.y1 * 1000), int(box.x2 * 1000), int(box.y2 * 1000)))
    return region.merged().interacting(probe).bbox().bottom / 1000


def pin(canvas, net, metal, box):
    canvas.box(metal, box, net)
    canvas.label(metal, box, net)


# rf_in: the pin's lead fills the gap from the left edge onto the switch's rf_in pin; a
# link from there reaches up into the core's rf_in lead

def rf_in(canvas, core_pins, switch_pins, core_source, core_cell):
    _, switch_pin = switch_pins["rf_in"]
    _, core_pin = core_pins["rf_in"]
    if (switch_pin.x1, switch_pin.x2) != (core_pin.x1, core_pin.x2):
        raise RuntimeError(f"rf_in pins of the switch {switch_pin} and the core {core_pin} are not aligned")
    bottom = lead_bottom(core_source, core_cell, "TopMetal2", core_pin)

    lead = canvas.rect("TopMetal2", LEFT, switch_pin.y2, core_pin.x2, 0.0, "rf_in")
    link = canvas.rect("TopMetal2", core_pin.x1, 0.0, core_pin.x2, bottom + 2.0, "rf_in")
    canvas.route("rf_in", Box(lead.x1, lead.y1, core_pin.x1, lead.y2), "TopMetal2", axis="x")
    canvas.route("rf_in", Box(link.x1, link.y1, link.x2, bottom), "TopMetal2", axis="y", name="core_in")
    canvas.label("TopMetal2", Box(LEFT, lead.y1, LEFT + 10.0, lead.y2), "rf_in")


# rf_out: the pin beside the core's rf_out, a Metal5 stub to it and the bypass line down to the
# switch's rf_out

def rf_out(canvas, core_pins, switch_pins, core_outline):
    _, switch_pin = switch_pins["rf_out"]
    _, core_pin = core_pins["rf_out"]
    x1 = math.ceil((core_outline.x2 + BYPASS_CLEARANCE) / 5.0) * 5.0
    x2 = x1 + BYPASS_WIDTH
    y1 = -GAP / 2 - BYPASS_WIDTH / 2
    y2 = y1 + BYPASS_WIDTH

    stub = canvas.rect("Metal5", core_pin.x1, core_pin.y1, x2, core_pin.y2, "rf_out")
    pad = canvas.stack("rf_out", Box(x1 + 1.0, core_pin.cy - 6.0, x2 - 1.0, core_pin.cy + 6.0), "Metal5", "TopMetal2")
    rise = canvas.rect("TopMetal2", x1, y1, x2, pad.y2 + 2.0, "rf_out")
    along = canvas.rect("TopMetal2", switch_pin.x1, y1, x2, y2, "rf_out")
    drop = canvas.rect("TopMetal2", switch_pin.x1, switch_pin.y2, switch_pin.x2, y1, "rf_out")

    canvas.route("rf_out", Box(core_pin.x2, stub.y1, pad.x1, stub.y2), "Metal5", axis="x", name="core_out")
    canvas.route("rf_out", Box(rise.x1, y2, rise.x2, pad.y1), "TopMetal2", axis="y", name="bypass")
    canvas.route("rf_out", Box(along.x1, along.y1, x1, along.y2), "TopMetal2", axis="x", name="bypass")
    canvas.route("rf_out", drop, "TopMetal2", axis="y", name="bypass")
    canvas.label("TopMetal2", Box(rise.x1, pad.y1, rise.x2, pad.y2), "rf_out")
    return rise.x2


# the core's enable from the switch on Metal3, out past the core's left edge and in to its en pin

def enable(canvas, core_pins, switch_pins):
    _, lead = switch_pins[CORE_ENABLE]
    _, core_pin = core_pins["en"]
    net = CORE_ENABLE
    y = lead.y2
    canvas.stack(net, Box(lead.x1, y - 1.0, lead.x2, y + 3.0), "Metal3", "Metal4")
    canvas.rect("Metal3", ENABLE_X, y + 1.0, lead.x2, y + 3.0, net)
    canvas.rect("Metal3", ENABLE_X, y + 1.0, ENABLE_X + 2.0, core_pin.y2, net)
    canvas.rect("Metal3", ENABLE_X, core_pin.y1, core_pin.x2, core_pin.y2, net)
    canvas.stack(net, core_pin, "Metal1", "Metal3")


# vcc: the switch's lead on Metal4 past the core's left edge and up into the core's TopMetal2 band

def supply(canvas, core_pins, switch_pins):
    _, lead = switch_pins["vcc"]
    _, band = core_pins["vcc"]
    y = lead.y2
    canvas.rect("Metal4", lead.x1, y - 1.0, lead.x2, y + 10.0, "vcc")
    canvas.rect("Metal4", SUPPLY_X, y + 6.0, lead.x2, y + 10.0, "vcc")
    top = band.y2 - 2.0
    canvas.rect("Metal4", SUPPLY_X, y + 6.0, SUPPLY_X + SUPPLY_WIDTH, top, "vcc")
    entry = Box(SUPPLY_ENTRY[0], top - 10.0, SUPPLY_ENTRY[1], top)
    canvas.rect("Metal4", SUPPLY_X, entry.y1, entry.x2, entry.y2, "vcc")
    canvas.stack("vcc", entry, "Metal4", "TopMetal2")


# The ground pin fills the left margin beside the first strap and joins both rings at their
# corners. Its 32 um of Metal2 along the edge carry 64 mA at the kit's 2 mA/um.

def ground(canvas, core_outline, switch_outline):
    for x in STRAPS:
        for layer in ("Metal1", "Metal2"):
            canvas.rect(layer, x, switch_outline.y2 - 6.0, x + 4.0, core_outline.y1 + 6.0, "gnd")
    pin(canvas, "gnd", "Metal2", Box(LEFT, -GAP - RING, STRAPS[0] + 4.0, RING))


# vcc: the core's TopMetal2 band ends at the top edge, so the pin takes the band's whole width there

def supply_pin(canvas, core_source, core_cell, core_pins):
    metal, box = core_pins["vcc"]
    bands = [shape.dbbox() for shape in core_cell.shapes(core_source.find_layer(*LAYERS[metal])).each()
             if shape.is_box() and pya.DBox(box.x1, box.y1, box.x2, box.y2).inside(shape.dbbox())]
    if not bands:
        raise RuntimeError(f"lna_core: the vcc pin {box} lies on no drawn {metal} box")
    band = max(bands, key=lambda found: found.width())
    pin(canvas, "vcc", metal, Box(band.left, box.y1, band.right, band.top))


# en and gain on Metal5 from their Metal4 leads; gain's via sits one pitch lower on its lead, so
# that en's line passes over the lead clear of it

def controls(canvas, switch_pins, switch_source, switch_cell, switch_y, right):
    lowest = []
    for index, net in enumerate(("en", "gain")):
        metal, lead = switch_pins[net]
        y2 = lead.y2 - 2.0 - index * DC_PITCH
        y1 = y2 - DC_WIDTH
        drawn = pya.Region(switch_cell.begin_shapes_rec(switch_source.find_layer(*LAYERS[metal])))
        foot = pya.Region(pya.Box(um(lead.x1), um(y1 - switch_y), um(lead.x2), um(y2 - switch_y)))
        if not (foot - drawn).is_empty():
            raise RuntimeError(f"gain_switch: the {net} lead does not reach down to {y1}")
        canvas.stack(net, Box(lead.x1, y1, lead.x2, y2), metal, "Metal5")
        canvas.rect("Metal5", lead.x1, y1, right, y2, net)
        pin(canvas, net, "Metal5", Box(right - PIN_DEPTH, y1, right, y2))
        lowest.append(y1)
    return min(lowest)


# iref: up from the core's Metal2 pin to Metal4, along above the ground ring, down beside the
# switch and out one pitch below gain

def reference(canvas, core_pins, right, below):
    metal, box = core_pins["iref"]
    x1 = box.x1 + 4.0
    x2 = x1 + DC_WIDTH
    y2 = below - DC_PITCH + DC_WIDTH
    y1 = y2 - DC_WIDTH
    canvas.stack("iref", Box(x1, box.y1, x2, box.y2), metal, "Metal4")
    canvas.rect("Metal4", x1, IREF_RUN_Y, x2, box.y2, "iref")
    canvas.rect("Metal4", x1, IREF_RUN_Y, IREF_DROP_X + DC_WIDTH, IREF_RUN_Y + DC_WIDTH, "iref")
    canvas.rect("Metal4", IREF_DROP_X, y1, IREF_DROP_X + DC_WIDTH, IREF_RUN_Y + DC_WIDTH, "iref")
    canvas.rect("Metal4", IREF_DROP_X, y1, right, y2, "iref")
    pin(canvas, "iref", "Metal4", Box(right - PIN_DEPTH, y1, right, y2))


def build():
    canvas = Canvas("lna_macro")
    core_source, core_cell = read("lna_core")
    switch_source, switch_cell = read("gain_switch")
    switch_y = -GAP - switch_cell.dbbox().top
    core_pins = leaf_pins(core_source, core_cell, 0.0, 0.0)
    switch_pins = leaf_pins(switch_source, switch_cell, 0.0, switch_y)
    core_outline = place(canvas, core_cell, 0.0, 0.0)
    switch_outline = place(canvas, switch_cell, 0.0, switch_y)

    rf_in(canvas, core_pins, switch_pins, core_source, core_cell)
    right = rf_out(canvas, core_pins, switch_pins, core_outline)
    enable(canvas, core_pins, switch_pins)
    supply(canvas, core_pins, switch_pins)
    ground(canvas, core_outline, switch_outline)
    supply_pin(canvas, core_source, core_cell, core_pins)
    below = controls(canvas, switch_pins, switch_source, switch_cell, switch_y, right)
    reference(canvas, core_pins, right, below)

    for pins, names in ((core_pins, CORE_PINS), (switch_pins, SWITCH_PINS)):
        for name in names:
            metal, box = pins[name]
            pin(canvas, name, metal, box)
    return canvas


def microns(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


# the abstract: every metal of the flattened cell, the labelled pins and the outline of the metal

def abstract(canvas):
    metal = {}
    for name in METALS:
        region = pya.Region(canvas.top.begin_shapes_rec(canvas.layer(name))).merged()
        metal[name] = [microns(polygon.bbox()) for polygon in region.each()]
    every = [box for boxes in metal.values() for box in boxes]
    outline = (min(box[0] for box in every), min(box[1] for box in every),
               max(box[2] for box in every), max(box[3] for box in every))

    labelled = leaf_pins(canvas.layout, canvas.top, 0.0, 0.0)
    if sorted(labelled) != sorted(PORTS):
        raise RuntimeError(f"lna_macro: labelled pins {sorted(labelled)} are not the ports {sorted(PORTS)}")
    for name in EDGE_PINS:
        _, box = labelled[name]
        if not (box.x1 == outline[0] or box.y1 == outline[1] or box.x2 == outline[2] or box.y2 == outline[3]):
            raise RuntimeError(f"lna_macro: pin {name} {box} does not reach an edge of {outline}")
    pins = []
    for name, (direction, use) in PORTS.items():
        metal_name, box = labelled[name]
        pins.append(lef.Pin(name, direction, use, [(metal_name, (box.x1, box.y1, box.x2, box.y2))]))

    output = os.path.join(ROOT, "build/lef/lna_macro.lef")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    lef.write(output, "lna_macro", outline, pins, metal,
              "generated by layout/lna_macro.py with layout/lef.py from the drawn top cell; remake with make views")
    print(f"wrote {output}")


canvas = build()
save(canvas, "layout/lna_macro.py")
abstract(canvas)
