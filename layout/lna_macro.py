import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.draw import LAYERS, METALS, ROOT, Box, Canvas, save  # noqa: E402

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

# ground straps across the gap, over both rings
STRAPS = (2.0, 146.0, 290.0)

# pins that the macro takes from each leaf under the same name
CORE_PINS = ("vcc", "iref", "emit", "fb", "tank", "vsw")
SWITCH_PINS = ("en", "gain", "shunt_top", "match_foot", "shunt_foot")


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


def ground(canvas, core_outline, switch_outline):
    for x in STRAPS:
        for layer in ("Metal1", "Metal2"):
            canvas.rect(layer, x, switch_outline.y2 - 6.0, x + 4.0, core_outline.y1 + 6.0, "gnd")
    pin(canvas, "gnd", "Metal2", Box(STRAPS[0], -GAP / 2 - 5.0, STRAPS[0] + 4.0, -GAP / 2 + 5.0))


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
    rf_out(canvas, core_pins, switch_pins, core_outline)
    enable(canvas, core_pins, switch_pins)
    supply(canvas, core_pins, switch_pins)
    ground(canvas, core_outline, switch_outline)

    for pins, names in ((core_pins, CORE_PINS), (switch_pins, SWITCH_PINS)):
        for name in names:
            metal, box = pins[name]
            pin(canvas, name, metal, box)
    return canvas


save(build(), "layout/lna_macro.py")
