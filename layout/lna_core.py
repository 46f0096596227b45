import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.draw import (Box, Canvas, cmim, ground_ring, mos_params, mos_strips, npn_params, npn_terminals,  # noqa: E402
                         resistor, resistor_pins, save, spice_sizes)


# emitter length of the mirror row, reference included
EMITTER_LENGTH = "0.9u"


# Q1 row, reference at the centre, a dummy at each end

ROW_X = 100.0
ROW_Y = 120.0
ROW_PITCH = 7.5
ROW_COUNT = 27
REFERENCE = 13
ROW_TIE_Y = 114.3
ROW_TIE_CLEARANCE = 1.5


def q1_row(canvas):
    npn = {"Nx": 10, "le": EMITTER_LENGTH}
    reference_npn = {"Nx": 10, "le": EMITTER_LENGTH}
    terminals = []
    for index in range(ROW_COUNT):
        x = ROW_X + index * ROW_PITCH
        params = reference_npn if index == REFERENCE else npn
        terminals.append(npn_terminals(canvas.place("npn13G2", params, x, ROW_Y, rotation=90)))
    first, last = 1, ROW_COUNT - 2

    # collector bus (sense) above, base bus below, emitter bus over the devices
    sense = canvas.rect("Metal2", terminals[first][0].x1 - 1.0, 143.0, terminals[last][2].x2 + 1.0, 149.0, "sense")
    base = canvas.rect("Metal2", terminals[first][0].x1 - 1.0, 107.0, terminals[last][1].x2 + 1.0, 111.5, "base")
    split = ROW_X + REFERENCE * ROW_PITCH
    emit_left = canvas.rect("Metal3", sense.x1, 119.4, split - 3.8, 137.2, "emit")
    emit_right = canvas.rect("Metal3", split + 3.8, 119.4, sense.x2, 137.2, "emit")

    # emit strap: the bus stacked up to TopMetal2 along its whole length, stepping over
    # the reference's emitter on Metal4, with the pin at the strap's centre
    strap = Box(emit_left.x1, 119.4, emit_right.x2, 137.2)
    for level in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        canvas.box(level, strap, "emit")
    for bus in (emit_left, emit_right):
        canvas.via("emit", bus, "Metal3", "Metal4")
    canvas.via("emit", strap, "Metal4", "TopMetal2")
    canvas.route("emit", strap, "TopMetal2", fed="along", centre=True)
    canvas.label("TopMetal2", Box(strap.cx - 5.0, strap.y1, strap.cx + 5.0, strap.y2), "emit")

    for index in range(first, last + 1):
        collector, base_strip, emitter = terminals[index]
        if index == REFERENCE:
            continue
        up = canvas.rect("Metal1", collector.x1, collector.y2 - 1.0, collector.x2, sense.y2 - 0.2, "sense")
        canvas.via("sense", Box(up.x1, sense.y1, up.x2, up.y2), "Metal1", "Metal2")
        down = canvas.rect("Metal1", base_strip.x1, base.y1 + 0.1, base_strip.x2, base_strip.y1 + 1.0, "base")
        canvas.via("base", Box(down.x1 - 0.035, base.y1 + 0.1, down.x2 + 0.035, base.y2), "Metal1", "Metal2")
        canvas.via("emit", Box(emitter.x1, 119.4, emitter.x2, 137.2), "Metal2", "Metal3")

    # the reference leaves downwards: collector and base on Metal1, emitter on Metal3
    collector, base_strip, emitter = terminals[REFERENCE]
    canvas.rect("Metal1", collector.x1, 93.8, collector.x2, collector.y1 + 1.0, "cref")
    canvas.rect("Metal1", base_strip.x1, 95.0, base_strip.x2, base_strip.y1 + 1.0, "bref")
    pad = canvas.rect("Metal3", emitter.x1, 119.4, emitter.x2, 137.2, "eref")
    canvas.via("eref", Box(emitter.x1, 119.4, emitter.x2, 137.2), "Metal2", "Metal3")
    canvas.rect("Metal3", pad.x1, 86.0, pad.x2, pad.y1, "eref")

    # substrate ties on both sides, broken under the reference's leads
    canvas.place("ptap1", {"w": "97u", "l": "2u"}, 96.0, 101.0)
    canvas.place("ptap1", {"w": "97u", "l": "2u"}, 202.0, 101.0)
    canvas.place("ptap1", {"w": "203u", "l": "2u"}, 96.0, 151.5)
    canvas.rect("Metal1", 96.0, 101.0, 193.0, 103.0, "gnd")
    canvas.rect("Metal1", 202.0, 101.0, 299.0, 103.0, "gnd")
    canvas.rect("Metal1", 96.0, 151.5, 299.0, 153.5, "gnd")

    # ties under the row, cut around the strips that come down, joined on a Metal2 rail;
    # the wide clearance and the narrow rail keep the base strips' added capacitance small
    strips = [terminals[index][1] for index in range(first, last + 1)] + [terminals[REFERENCE][0]]
    edges = sorted((strip.x1 - ROW_TIE_CLEARANCE, strip.x2 + ROW_TIE_CLEARANCE) for strip in strips)
    rail = canvas.rect("Metal2", terminals[0][0].x1 - 2.0, ROW_TIE_Y + 0.75, 299.0, ROW_TIE_Y + 1.25, "gnd")
    left = rail.x1
    for low, high in edges + [(terminals[-1][1].x2 + 1.0, None)]:
        tie = Box(left, ROW_TIE_Y, low, ROW_TIE_Y + 2.0)
        canvas.place("ptap1", {"w": f"{tie.width:g}u", "l": "2u"}, tie.x1, tie.y1)
        canvas.box("Metal1", tie, "gnd")
        canvas.via("gnd", Box(tie.x1, rail.y1, tie.x2, rail.y2), "Metal1", "Metal2")
        left = high

    # dummies: every terminal on the tie below
    for index in (0, ROW_COUNT - 1):
        collector, base_strip, emitter = terminals[index]
        canvas.rect("Metal1", collector.x1, 101.0, collector.x2, collector.y1 + 1.0, "gnd")
        canvas.rect("Metal1", base_strip.x1, 101.0, base_strip.x2, base_strip.y1 + 1.0, "gnd")
        drop = canvas.rect("Metal2", emitter.x1, 101.6, emitter.x2, emitter.y1 + 1.0, "gnd")
        canvas.via("gnd", Box(drop.x1, 101.6, drop.x2, 102.9), "Metal1", "Metal2")
    return terminals, sense, base, strap


# sense pull-down beside the row's left end, between the enb spine and the collector bus

def sense_pull_down(canvas, sense):
    switch = canvas.place("nmosHV", mos_params("input_stage.spice", "xsense_off"), 97.5, 145.5)
    source, drain = mos_strips(switch)
    gate = switch.boxes("GatPoly")[0]

    pad = canvas.rect("Metal1", drain.cx - 0.155, drain.y1, drain.cx + 0.155, drain.y2, "sense")
    canvas.via("sense", pad, "Metal1", "Metal2")
    canvas.rect("Metal2", drain.cx - 0.2, drain.y1, sense.x1 + 0.5, drain.y2, "sense")
    canvas.rect("Metal1", source.x1, source.y1, source.x2, 151.6, "gnd")

    # gate contact below the device, over to the spine
    canvas.rect("GatPoly", gate.x1, 144.4, gate.x2, gate.y1 + 0.1)
    canvas.rect("Cont", gate.cx - 0.08, 144.6, gate.cx + 0.08, 144.76)
    canvas.rect("ThickGateOx", gate.x1 - 0.62, 144.2, gate.x2 + 0.62, gate.y1 + 0.2)
    canvas.rect("Metal1", ENB_SPINE[0], 144.55, gate.cx + 0.13, 144.81, "enb")
    tap = canvas.rect("Metal1", ENB_SPINE[0], 144.2, ENB_SPINE[1], 145.2, "enb")
    canvas.via("enb", tap, "Metal1", "Metal2")


# Rsense above the row, Q2 above it

def cascode(canvas, sense):
    rsense = canvas.place("rsil", resistor("input_stage.spice", "xrsense"), 192.5, 157.0)
    low, high = resistor_pins(rsense)
    pad = canvas.rect("Metal1", low.x1, low.y2 - 1.6, low.x2, low.y2, "sense")
    canvas.rect("Metal2", low.x1, sense.y1, low.x2, low.y2, "sense")
    canvas.via("sense", pad, "Metal1", "Metal2")
    top = canvas.rect("Metal1", high.x1, high.y1, high.x2, high.y1 + 1.6, "e2")

    q2 = [canvas.place("npn13G2", {"Nx": 10}, x, 182.0) for x in (175.0, 200.0)]
    terminals = [npn_terminals(device) for device in q2]
    e2 = canvas.rect("Metal2", 185.0, top.y1, 210.0, 182.3, "e2")
    canvas.via("e2", top, "Metal1", "Metal2")

    # bases joined on Metal1 and taken left to vcas
    left_base, right_base = terminals[0][1], terminals[1][1]
    canvas.rect("Metal1", left_base.x2 - 0.5, left_base.y1, right_base.x1 + 0.5, left_base.y2, "vcas")
    canvas.rect("Metal1", 166.0, left_base.y1, left_base.x1 + 0.5, left_base.y2, "vcas")
    vcas = canvas.stack("vcas", Box(163.5, left_base.cy - 1.25, 166.0, left_base.cy + 1.25), "Metal1", "Metal3")

    # collectors on Metal2, then the tank run on Metal3 to the right
    collector = canvas.rect("Metal2", terminals[0][0].x1, 183.02, terminals[1][0].x2, 188.5, "tank")
    for strip, _, _ in terminals:
        canvas.via("tank", Box(strip.x1, 183.02, strip.x2, strip.y2 + 0.06), "Metal1", "Metal2")
    tank = canvas.rect("Metal3", collector.x1, 183.2, 345.0, 189.2, "tank")
    canvas.via("tank", Box(collector.x1, 183.2, collector.x2, 188.5), "Metal2", "Metal3")

    # tie above Q2, clear of the tank run, joined to the follower's tie
    canvas.place("ptap1", {"w": "69u", "l": "2u"}, 151.0, 190.8)
    canvas.rect("Metal1", 149.5, 189.5, 152.0, 191.5, "gnd")
    return vcas, tank


# pMOS header along the vcc edge, ten cells in two rows

HEADER_X = 100.0
HEADER_ROWS = (285.0, 303.0)
HEADER_PITCH = 49.0
ENB_SPINE = (93.0, 94.5)


def header(canvas):
    params = {"w": "600u", "l": "0.4u", "ng": "60"}
    for y in HEADER_ROWS:
        for index in range(5):
            x = HEADER_X + index * HEADER_PITCH
            device = canvas.place("pmosHV", params, x, y)
            for number, strip in enumerate(mos_strips(device)):
                net, low, high = ("vcc", 6.1, 9.7) if number % 2 == 0 else ("vsw", 0.3, 3.9)
                pad = canvas.rect("Metal1", strip.cx - 0.155, y + low, strip.cx + 0.155, y + high, net)
                canvas.via(net, pad, "Metal1", "Metal2")
            canvas.rect("Metal2", x - 0.2, y + 6.1, x + 47.3, y + 12.7, "vcc")
            canvas.rect("Metal2", x - 0.2, y + 0.3, x + 47.3, y + 3.9, "vsw")

            # gate bar with its contacts
            canvas.rect("GatPoly", x + 0.34, y + 10.18, x + 46.76, y + 10.7)
            for step in range(46):
                canvas.rect("Cont", x + 0.6 + step, y + 10.36, x + 0.76 + step, y + 10.52)

            # well tie
            canvas.place("ntap1", {"w": "46u", "l": "1.2u"}, x + 0.5, y + 11.4)
            canvas.rect("NWell", x - 0.62, y + 10.0, x + 47.72, y + 12.84)
            canvas.via("vcc", Box(x + 1.0, y + 11.53, x + 45.5, y + 12.47), "Metal1", "Metal2")

            for step in range(5):
                left = x + 2.0 + 9.5 * step
                canvas.stack("vcc", Box(left, y + 6.1, left + 4.0, y + 12.7), "Metal2", "TopMetal2")
                canvas.stack("vsw", Box(left, y + 0.3, left + 4.0, y + 3.9), "Metal2", "TopMetal1")
        canvas.rect("Metal1", ENB_SPINE[0], y + 10.2, x + 46.8, y + 10.7, "enb")
        canvas.rect("Metal1", HEADER_X + 0.3, y + 10.31, x + 46.8, y + 10.57, "enb")
        canvas.via("enb", Box(ENB_SPINE[0], y + 10.2, ENB_SPINE[1], y + 10.7), "Metal1", "Metal2")
        canvas.rect("TopMetal1", HEADER_X - 0.5, y + 0.3, 353.5, y + 3.9, "vsw")
        canvas.rect("ThickGateOx", HEADER_X - 0.62, y - 0.62, x + 47.72, y + 10.62)

    # two bands 5 um apart, each under the width that needs slits (Slt.c)
    canvas.rect("TopMetal2", 60.0, 288.5, 345.0, 306.2, "vcc")
    canvas.rect("TopMetal2", 60.0, 311.2, 345.0, 328.0, "vcc")
    canvas.rect("TopMetal2", 60.0, 288.5, 68.0, 328.0, "vcc")
    canvas.rect("TopMetal1", 349.5, 150.0, 353.5, HEADER_ROWS[1] + 3.9, "vsw")

    # enable inverter beside the header
    nmos = canvas.place("nmosHV", mos_params("bias_mirror.spice", "xinvn"), 70.0, 292.0)
    pmos = canvas.place("pmosHV", mos_params("bias_mirror.spice", "xinvp"), 70.0, 300.0)
    canvas.rect("GatPoly", 70.34, 293.1, 70.79, 299.9)
    canvas.rect("GatPoly", 69.8, 295.7, 70.79, 296.5)
    canvas.rect("Cont", 69.9, 296.02, 70.06, 296.18)
    canvas.rect("Cont", 70.3, 296.02, 70.46, 296.18)
    enable = canvas.rect("Metal1", 60.0, 295.92, 70.55, 296.28, "en")
    pin = canvas.rect("Metal1", 60.0, 295.6, 63.0, 296.6, "en")
    canvas.label("Metal1", pin, "en")
    for device, low, high in ((nmos, 292.2, 292.8), (pmos, 300.2, 301.8)):
        drain = mos_strips(device)[1]
        pad = canvas.rect("Metal1", drain.cx - 0.155, low, drain.cx + 0.155, high, "enb")
        canvas.via("enb", pad, "Metal1", "Metal2")
    canvas.rect("Metal2", 70.8, 292.2, 71.2, 301.8, "enb")
    canvas.rect("Metal2", 70.8, 297.0, ENB_SPINE[1], 297.6, "enb")
    canvas.rect("Metal1", 70.07, 302.0, 70.23, 303.6, "vcc")
    canvas.place("ntap1", {"w": "2u", "l": "1.5u"}, 69.5, 303.4)
    canvas.rect("NWell", 69.38, 302.0, 71.75, 303.5)
    canvas.stack("vcc", Box(69.64, 303.53, 71.36, 304.77), "Metal1", "TopMetal2", Box(68.5, 302.2, 72.5, 306.2))
    canvas.rect("Metal1", 70.07, 290.0, 70.23, 292.0, "gnd")
    canvas.place("ptap1", {"w": "2u", "l": "1.5u"}, 69.3, 289.0)
    canvas.rect("Metal1", 69.3, 289.0, 71.3, 290.5, "gnd")
    canvas.rect("Metal2", 2.0, 289.1, 71.3, 290.4, "gnd")
    canvas.via("gnd", Box(69.3, 289.0, 71.3, 290.5), "Metal1", "Metal2")
    canvas.label("TopMetal2", Box(200.0, 318.0, 210.0, 326.0), "vcc")


# input capacitors and Cex on the left

def input_side(canvas, base_bus, strap):
    plates = [cmim(canvas, 10.0, y, 80, 40) for y in (10.0, 55.0)]
    for top, bottom in plates:
        canvas.box("TopMetal1", top, "rf_in")
        canvas.box("Metal5", bottom, "base")
    lead = canvas.rect("TopMetal2", 40.0, 20.0, 60.0, 85.0, "rf_in")
    for top, _ in plates:
        canvas.via("rf_in", Box(40.0, max(top.y1, 20.0) + 1.0, 60.0, min(top.y2, 85.0) - 1.0), "TopMetal1", "TopMetal2")
    canvas.route("rf_in", lead, "TopMetal2", fed="along", centre=True)
    canvas.label("TopMetal2", Box(lead.x1, lead.cy - 10.0, lead.x2, lead.cy + 10.0), "rf_in")

    # base from the bottom plates, up the side and along Metal4 to the bus
    canvas.rect("Metal5", 89.0, plates[0][1].y1, 92.5, plates[1][1].y2, "base")
    canvas.rect("Metal5", 91.0, 35.0, 95.5, 104.0, "base")
    canvas.rect("Metal4", 91.0, 86.0, 108.0, 92.0, "base")
    canvas.via("base", Box(91.0, 86.0, 95.5, 92.0), "Metal4", "Metal5")
    canvas.rect("Metal4", 104.5, 86.0, 108.0, base_bus.y2, "base")
    canvas.via("base", Box(104.5, base_bus.y1, 108.0, base_bus.y2), "Metal2", "Metal4")
    canvas.rect("Metal3", 104.5, base_bus.y1, 108.0, base_bus.y2, "base")
    canvas.rect("Metal2", 104.5, base_bus.y1, 108.0, base_bus.y2, "base")

    # shunt at rf_in
    shunt = canvas.place("rppd", resistor("input_stage.spice", "xrshunt"), 96.5, 20.0)
    low, high = resistor_pins(shunt)
    canvas.rect("Metal1", low.x1, 2.0, low.x2, low.y2, "gnd")
    canvas.stack("rf_in", Box(high.x1 - 0.5, high.y1, high.x2 + 0.5, high.y1 + 2.4), "Metal1", "TopMetal2",
                 Box(high.cx - 2.0, high.y1 - 0.2, high.cx + 2.0, high.y1 + 3.2))
    canvas.rect("TopMetal2", 58.0, high.y1 - 0.2, high.cx + 2.0, high.y1 + 3.2, "rf_in")

    # Cex between base and emit, joined to the end of the emit strap
    top, bottom = cmim(canvas, 70.0, 97.0, 20, 20)
    canvas.box("TopMetal1", top, "base")
    canvas.box("Metal5", bottom, "emit")
    canvas.rect("TopMetal2", 72.0, 99.0, 97.0, 115.0, "base")
    canvas.via("base", Box(72.0, 99.0, 88.0, 115.0), "TopMetal1", "TopMetal2")
    canvas.stack("base", Box(91.5, 98.0, 95.5, 104.0), "Metal5", "TopMetal2", Box(91.5, 98.0, 96.5, 104.0))
    canvas.rect("Metal5", 72.0, bottom.y2 - 1.0, 88.0, 124.0, "emit")
    canvas.stack("emit", Box(72.0, 118.2, 88.0, 124.0), "Metal5", "TopMetal2")
    canvas.rect("TopMetal2", 72.0, strap.y1, strap.x1 + 1.0, strap.y2, "emit")


# feedback follower between the left capacitors and Q2

def follower(canvas):
    for y in (160.0, 205.0):
        top, bottom = cmim(canvas, 10.0, y, 80, 40)
        canvas.box("TopMetal1", top, "e3")
        canvas.box("Metal5", bottom, "fb")
    canvas.rect("Metal5", 2.0, 165.0, 10.0, 240.0, "fb")
    canvas.stack("fb", Box(2.0, 165.0, 8.0, 240.0), "Metal5", "TopMetal2")
    lead = canvas.rect("TopMetal2", 0.0, 165.0, 8.0, 240.0, "fb")
    canvas.route("fb", lead, "TopMetal2", fed="along", centre=True)
    canvas.label("TopMetal2", Box(0.0, lead.cy - 7.5, 6.0, lead.cy + 7.5), "fb")
    canvas.rect("TopMetal1", 84.0, 172.0, 97.0, 215.0, "e3")
    canvas.stack("e3", Box(92.0, 175.0, 96.0, 177.5), "Metal3", "TopMetal1", Box(91.0, 172.0, 97.0, 180.0))

    # Cfb1 from the collector bus
    top, bottom = cmim(canvas, 100.0, 158.0, 36, 36)
    canvas.box("TopMetal1", top, "sense")
    canvas.box("Metal5", bottom, "b3")
    canvas.stack("sense", Box(106.0, 143.0, 112.0, 149.0), "Metal2", "TopMetal1")
    canvas.rect("TopMetal1", 106.0, 143.0, 112.0, 165.0, "sense")

    q3 = canvas.place("npn13G2", npn_params("feedback_follower.spice", "xq3"), 145.0, 172.0)
    collector, base, emitter = npn_terminals(q3)
    canvas.rect("Metal5", bottom.x2 - 1.0, 166.0, 140.5, 172.0, "b3")
    canvas.stack("b3", Box(138.0, 169.0, 140.5, 171.0), "Metal1", "Metal5")
    canvas.rect("Metal1", 138.0, base.y1, base.x1 + 0.5, base.y2, "b3")
    canvas.rect("Metal3", 146.0, emitter.y1, 149.0, 179.9, "e3")
    canvas.via("e3", Box(146.0, emitter.y1, 149.0, emitter.y2), "Metal2", "Metal3")
    canvas.rect("Metal3", 92.0, 175.0, 149.0, 177.5, "e3")
    canvas.stack("vsw", Box(155.5, collector.y1, 159.0, 176.5), "Metal1", "TopMetal1", Box(155.5, collector.y1, 159.5, 176.5))
    canvas.rect("TopMetal1", 155.5, 173.0, 159.5, 286.0, "vsw")

    # emitter sink to a local tie
    sink = canvas.place("rppd", resistor("feedback_follower.spice", "xrsink"), 140.0, 180.0)
    low, high = resistor_pins(sink)
    canvas.stack("e3", Box(low.x1, 178.4, 149.0, low.y2), "Metal1", "Metal3")
    canvas.place("ptap1", {"w": "10u", "l": "2u"}, 140.0, 189.0)
    canvas.rect("Metal1", high.x1, high.y1, high.x2, 191.0, "gnd")
    canvas.rect("Metal1", 132.0, 189.0, 150.0, 191.0, "gnd")
    canvas.rect("Metal2", 132.0, 151.5, 134.0, 231.0, "gnd")
    canvas.via("gnd", Box(132.0, 151.5, 134.0, 153.5), "Metal1", "Metal2")
    canvas.via("gnd", Box(132.0, 189.0, 134.0, 191.0), "Metal1", "Metal2")

    # divider and diode
    top_resistor = canvas.place("rppd", resistor("feedback_follower.spice", "xrtop"), 120.0, 198.0)
    low, high = resistor_pins(top_resistor)
    canvas.stack("b3", Box(118.5, 194.0, 122.5, low.y2), "Metal1", "Metal5")
    canvas.stack("vsw", Box(118.5, high.y1, 122.5, high.y1 + 2.4), "Metal1", "TopMetal1")
    canvas.rect("TopMetal1", 118.5, high.y1, 159.5, high.y1 + 4.0, "vsw")
    bottom_resistor = canvas.place("rppd", resistor("feedback_follower.spice", "xrbot"), 126.0, 198.0)
    low, high = resistor_pins(bottom_resistor)
    canvas.stack("b3", Box(124.5, 194.0, 128.5, low.y2), "Metal1", "Metal5")
    diode = canvas.place("npn13G2", npn_params("feedback_follower.spice", "xqdiode"), 135.0, 225.0)
    collector, base, emitter = npn_terminals(diode)
    canvas.rect("Metal1", high.x1, high.y1, high.x2, base.y2, "d3")
    canvas.rect("Metal1", high.x1, base.y1, base.x1 + 0.3, base.y2, "d3")
    canvas.rect("Metal1", base.x2 - 0.3, base.y1, 136.8, base.y2, "d3")
    canvas.rect("Metal1", collector.x2 - 0.3, collector.y1, 136.8, collector.y2, "d3")
    canvas.rect("Metal1", 136.2, base.y1, 136.8, collector.y2, "d3")
    canvas.rect("Metal2", 132.0, emitter.y1, emitter.x2, emitter.y2, "gnd")
    canvas.place("ptap1", {"w": "3u", "l": "2u"}, 131.0, 229.5)
    canvas.rect("Metal1", 131.0, 229.5, 134.0, 231.5, "gnd")
    canvas.via("gnd", Box(132.0, 229.5, 134.0, 231.0), "Metal1", "Metal2")


# cascode base divider and its decoupling

def cascode_bias(canvas, vcas_stack):
    canvas.rect("Metal3", vcas_stack.x1, vcas_stack.y1, vcas_stack.x2, 196.5, "vcas")
    canvas.rect("Metal3", vcas_stack.x1, 193.5, 236.0, 196.5, "vcas")
    canvas.stack("vcas", Box(232.0, 193.5, 236.0, 197.87), "Metal1", "TopMetal1")
    top, bottom = cmim(canvas, 250.0, 200.0, 40, 40)
    canvas.box("TopMetal1", top, "vcas")
    canvas.box("Metal5", bottom, "gnd")
    canvas.rect("TopMetal1", 232.0, 193.5, 254.0, 197.5, "vcas")
    canvas.rect("TopMetal1", 248.0, 193.5, 254.0, 203.0, "vcas")

    upper = canvas.place("rppd", resistor("cascode_bias.spice", "xrtop"), 238.0, 198.0)
    low, high = resistor_pins(upper)
    lower = canvas.place("rppd", resistor("cascode_bias.spice", "xrbot"), 243.0, 198.0)
    lower_low, lower_high = resistor_pins(lower)
    canvas.rect("Metal1", 232.0, 196.6, lower_low.x2, low.y2, "vcas")
    canvas.stack("vsw", Box(high.x1, high.y1, high.x2, high.y1 + 2.4), "Metal1", "TopMetal1")
    canvas.rect("TopMetal1", high.x1, high.y1, high.x2, 287.0, "vsw")

    # ground of the divider and the capacitor, up to the ring
    canvas.place("ptap1", {"w": "3u", "l": "2u"}, 243.0, 240.0)
    canvas.rect("Metal1", lower_high.x1, lower_high.y1, lower_high.x2, 241.0, "gnd")
    canvas.rect("Metal5", 243.0, 240.0, bottom.x1 + 1.0, 242.0, "gnd")
    canvas.stack("gnd", Box(243.0, 240.0, 246.0, 242.0), "Metal1", "Metal5")
    canvas.rect("Metal4", 244.0, 240.0, 246.0, 328.0, "gnd")
    canvas.stack("gnd", Box(243.5, 324.0, 246.5, 328.0), "Metal1", "Metal4")


# mirror: base resistor bank, helper, level shift, switches

BANK_X = 112.0
BANK_Y = 62.0
BANK_PITCH = 2.5


def mirror(canvas, reference):
    unit = resistor("bias_mirror.spice", "xrb")
    if resistor("bias_mirror.spice", "xrbref_01") != unit:
        raise RuntimeError("Rb and the reference's base resistor units differ")
    pins = []
    for index in range(25):
        device = canvas.place("rppd", unit, BANK_X + index * BANK_PITCH, BANK_Y)
        pins.append(resistor_pins(device))

    # the reference's string snakes through units 1 to 24
    for index in range(1, 24):
        low_a, high_a = pins[index]
        low_b, high_b = pins[index + 1]
        net = f"rbref_{index:02d}"
        if index % 2:
            canvas.rect("Metal1", high_a.x1, high_a.y1, high_b.x2, high_a.y2 + 0.4, net)
        else:
            canvas.rect("Metal1", low_a.x1, low_a.y1 - 0.4, low_b.x2, low_a.y2, net)
    canvas.rect("Metal1", pins[0][0].x1, pins[0][0].y1 - 0.4, pins[1][0].x2, pins[0][0].y2, "bb")

    # Rb to the base
    canvas.stack("base", Box(111.5, pins[0][1].y1, 113.5, 71.0), "Metal1", "Metal4")
    canvas.rect("Metal4", 111.5, pins[0][1].y1, 113.5, 92.0, "base")
    canvas.rect("Metal4", 104.5, 86.0, 113.5, 92.0, "base")

    # bref from the end of the string to the reference's base strip
    end = pins[24][0]
    canvas.stack("bref", Box(end.x1 - 0.2, 60.0, end.x2 + 0.2, end.y2), "Metal1", "Metal2")
    canvas.rect("Metal2", end.x1 - 0.2, 60.0, end.x2 + 0.2, 97.5, "bref")
    canvas.rect("Metal2", end.x1 - 0.2, 96.0, 201.0, 97.5, "bref")
    canvas.rect("Metal1", reference[1].x1, 95.0, 201.0, 97.5, "bref")
    canvas.via("bref", Box(198.8, 96.0, 201.0, 97.5), "Metal1", "Metal2")

    # bb node: Rpull and the helper's emitter
    canvas.stack("bb", Box(112.0, 58.5, 116.0, pins[0][0].y2), "Metal1", "Metal3")
    canvas.rect("Metal3", 112.0, 58.5, 119.5, 61.0, "bb")
    canvas.rect("Metal3", 117.0, 58.5, 119.5, 81.0, "bb")
    canvas.rect("Metal3", 117.0, 79.0, 263.0, 81.0, "bb")
    pull = canvas.place("rppd", resistor("bias_mirror.spice", "xrpull"), 108.5, 42.0)
    low, high = resistor_pins(pull)
    canvas.rect("Metal1", low.x1, 2.0, low.x2, low.y2, "gnd")
    canvas.rect("Metal1", high.x1, high.y1, 113.0, 58.6, "bb")

    helper = canvas.place("npn13G2", npn_params("bias_mirror.spice", "xqhelp"), 262.0, 80.0)
    collector, base, emitter = npn_terminals(helper)
    canvas.via("bb", Box(emitter.x1, emitter.y1, emitter.x2, emitter.y2), "Metal2", "Metal3")
    canvas.rect("Metal3", emitter.x1, 79.0, emitter.x2, emitter.y2, "bb")
    canvas.rect("Metal1", collector.x1 + 0.3, collector.y1, collector.x2 - 0.3, 84.5, "vsw")
    canvas.stack("vsw", Box(collector.x1 + 0.3, 82.0, collector.x2 - 0.3, 84.5), "Metal1", "TopMetal1",
                 Box(collector.x1, 82.0, collector.x2 + 0.5, 86.0))
    canvas.rect("TopMetal1", collector.x1, 82.0, 353.5, 86.0, "vsw")

    # tie beside the helper, up to the row's tie
    canvas.place("ptap1", {"w": "2u", "l": "6.5u"}, 265.8, 77.0)
    canvas.rect("Metal1", 265.8, 77.0, 267.8, 103.0, "gnd")

    # iref: helper base, level shift, Cref, the off switch and the pin
    canvas.rect("Metal1", 255.0, base.y1, base.x1 + 0.3, base.y2, "iref")
    canvas.stack("iref", Box(255.0, 76.5, 257.5, base.y2), "Metal1", "Metal2")
    canvas.rect("Metal2", 255.0, 76.5, 257.5, 85.5, "iref")
    shift = canvas.place("rppd", resistor("bias_mirror.spice", "xrshift"), 185.0, 90.0)
    low, high = resistor_pins(shift)
    canvas.stack("iref", Box(low.x1, 83.5, low.x2, low.y2), "Metal1", "Metal2")
    canvas.rect("Metal2", low.x1, 83.5, 257.5, 85.5, "iref")
    canvas.rect("Metal1", high.x1, high.y1, reference[0].x2, 94.3, "cref")
    canvas.label("Metal2", Box(240.0, 83.5, 250.0, 85.5), "iref")

    top, bottom = cmim(canvas, 215.0, 10.0, 36, 36)
    canvas.box("TopMetal1", top, "iref")
    canvas.box("Metal5", bottom, "gnd")
    canvas.rect("Metal2", 229.0, 47.5, 233.0, 85.5, "iref")
    canvas.stack("iref", Box(229.0, 47.5, 233.0, 51.5), "Metal2", "TopMetal1")
    canvas.rect("TopMetal1", 229.0, 44.0, 233.0, 51.5, "iref")
    canvas.stack("gnd", Box(238.0, 2.0, 248.0, 6.0), "Metal1", "Metal5")
    canvas.rect("Metal5", 238.0, 2.0, 248.0, bottom.y1 + 1.0, "gnd")

    switch = canvas.place("nmosHV", mos_params("bias_mirror.spice", "xiref_off"), 205.0, 55.0)
    strips = mos_strips(switch)
    drain = strips[1]
    pad = canvas.rect("Metal1", drain.cx - 0.155, 55.5, drain.cx + 0.155, 59.5, "iref")
    canvas.via("iref", pad, "Metal1", "Metal2")
    canvas.rect("Metal2", drain.cx - 0.2, 55.5, drain.cx + 0.2, 85.5, "iref")
    for source in (strips[0], strips[2]):
        canvas.rect("Metal1", source.x1, 50.5, source.x2, 55.2, "gnd")
    canvas.rect("Metal1", strips[0].x1, 50.5, strips[2].x2, 51.0, "gnd")
    canvas.place("ptap1", {"w": "4u", "l": "2u"}, 203.5, 47.5)
    canvas.rect("Metal1", 203.5, 47.5, 207.5, 49.5, "gnd")
    canvas.rect("Metal1", strips[0].x1, 49.0, strips[0].x2, 50.6, "gnd")
    canvas.rect("Metal2", 203.5, 2.0, 205.0, 49.5, "gnd")
    canvas.via("gnd", Box(203.5, 47.5, 205.0, 49.5), "Metal1", "Metal2")
    canvas.rect("GatPoly", strips[0].x2 + 0.11, 60.1, strips[2].x1 - 0.11, 60.7)
    canvas.rect("Cont", drain.cx - 0.08, 60.36, drain.cx + 0.08, 60.52)
    canvas.rect("Metal1", 202.0, 60.31, drain.cx + 0.13, 60.57, "enb")
    canvas.stack("enb", Box(202.0, 59.8, 204.0, 61.5), "Metal1", "Metal3")
    canvas.rect("Metal3", 202.0, 52.0, 204.0, 61.5, "enb")
    canvas.rect("Metal3", ENB_SPINE[0], 52.0, 204.0, 53.5, "enb")
    canvas.rect("Metal2", ENB_SPINE[0], 52.0, ENB_SPINE[1], 314.0, "enb")
    canvas.via("enb", Box(ENB_SPINE[0], 52.0, ENB_SPINE[1], 53.5), "Metal2", "Metal3")

    # reference emitter resistor below the row
    emitter_resistor = canvas.place("rsil", resistor("bias_mirror.spice", "xreref"), 195.5, 80.0)
    low, high = resistor_pins(emitter_resistor)
    canvas.stack("eref", Box(196.0, 86.0, 199.0, 89.5), "Metal1", "Metal3")
    canvas.rect("Metal1", high.x1, high.y1, high.x2, 89.5, "eref")
    canvas.stack("gnd", Box(low.x1, 77.5, low.x2, low.y2), "Metal1", "Metal2")
    canvas.rect("Metal2", low.x1, 2.0, low.x2, low.y2, "gnd")


# tank, output buffer and the supply capacitors on the right

def tank_side(canvas, tank_run):
    tank_cap = spice_sizes("tank_load.spice")["xctank"]
    top, bottom = cmim(canvas, 305.0, 238.0, tank_cap["w"].removesuffix("u"), tank_cap["l"].removesuffix("u"))
    canvas.box("TopMetal1", top, "tank")
    canvas.box("Metal5", bottom, "vsw")
    tab = canvas.rect("Metal5", bottom.x2 - 1.0, 240.0, 353.5, 276.0, "vsw")
    canvas.via("vsw", Box(349.5, 240.0, 353.5, 276.0), "Metal5", "TopMetal1")
    buffer_top, buffer_bottom = cmim(canvas, 302.0, 192.0, 36, 36)
    canvas.box("TopMetal1", buffer_top, "tank")
    canvas.box("Metal5", buffer_bottom, "b6")
    canvas.rect("TopMetal1", 315.0, 183.2, 325.0, 240.0, "tank")
    canvas.stack("tank", Box(315.0, tank_run.y1, 325.0, tank_run.y2), "Metal3", "TopMetal1")

    # tank and vsw pins side by side at Ctank's edge, towards the tank inductor: a TopMetal2
    # lead over the top plate's edge, and one over the vias from the bottom plate's tab
    lead = canvas.rect("TopMetal2", top.x2 - 12.0, top.y1, top.x2, top.y2, "tank")
    canvas.via("tank", lead, "TopMetal1", "TopMetal2")
    canvas.route("tank", lead, "TopMetal2", fed="along", centre=True)
    canvas.label("TopMetal2", Box(lead.x1, lead.cy - 5.0, lead.x2, lead.cy + 5.0), "tank")
    supply = canvas.rect("TopMetal2", 349.5, 240.0, 353.5, 276.0, "vsw")
    canvas.via("vsw", supply, "TopMetal1", "TopMetal2")
    canvas.route("vsw", tab, "Metal5", axis="x")
    canvas.route("vsw", supply, "TopMetal2", fed="along", centre=True)
    canvas.label("TopMetal2", Box(supply.x1, supply.cy - 5.0, supply.x2, supply.cy + 5.0), "vsw")

    # Rload from the tank run up to Ctank's bottom plate
    load = canvas.place("rsil", resistor("tank_load.spice", "xrload"), 341.0, 190.0)
    low, high = resistor_pins(load)
    canvas.rect("Metal3", tank_run.x2 - 1.0, tank_run.y1, 347.0, tank_run.y2, "tank")
    canvas.stack("tank", Box(low.x1, tank_run.y1 + 1.0, low.x2, low.y2), "Metal1", "Metal3")
    canvas.stack("vsw", Box(high.x1, high.y1, high.x2, max(high.y1 + 1.5, bottom.y1 + 1.5)), "Metal1", "Metal5")

    # supply capacitors, top plates on the vsw spine
    for y in (240.0, 196.0):
        plate, base_plate = cmim(canvas, 356.0, y, 80, 40)
        canvas.box("TopMetal1", plate, "vsw")
        canvas.box("Metal5", base_plate, "gnd")
        canvas.rect("TopMetal1", 352.0, y + 10.0, 358.0, y + 30.0, "vsw")
        canvas.stack("gnd", Box(434.0, y + 4.0, 438.0, y + 36.0), "Metal1", "Metal5")
    canvas.rect("TopMetal1", 349.5, 82.0, 353.5, HEADER_ROWS[1] + 3.9, "vsw")

    # output follower
    q6 = canvas.place("npn13G2", npn_params("output_buffer.spice", "xq6"), 306.0, 150.0)
    collector, base, emitter = npn_terminals(q6)
    canvas.rect("Metal1", collector.x1, collector.y1, collector.x2, 156.0, "vsw")
    canvas.stack("vsw", Box(308.0, collector.y2, collector.x2, 156.0), "Metal1", "TopMetal1")
    canvas.rect("TopMetal1", 308.0, 152.0, 353.5, 156.0, "vsw")
    canvas.rect("Metal1", 303.0, base.y1, base.x1 + 0.3, base.y2, "b6")
    canvas.rect("Metal1", 303.0, base.y1, 303.6, 163.0, "b6")
    canvas.stack("b6", Box(301.0, 160.0, 304.0, 163.0), "Metal1", "Metal5")
    canvas.rect("Metal5", 301.0, 160.0, 304.0, buffer_bottom.y1 + 1.0, "b6")
    divider_bottom = canvas.place("rppd", resistor("output_buffer.spice", "xrbot"), 301.0, 7.0)
    low, high = resistor_pins(divider_bottom)
    canvas.rect("Metal1", low.x1, 2.0, low.x2, low.y2, "gnd")
    divider_top = canvas.place("rppd", resistor("output_buffer.spice", "xrtop"), 306.0, 165.0)
    low, high = resistor_pins(divider_top)
    canvas.rect("Metal1", 301.0, 163.0, low.x2, low.y2, "b6")
    canvas.stack("vsw", Box(305.5, high.y1, 309.5, high.y1 + 2.6), "Metal1", "TopMetal1")
    canvas.rect("TopMetal1", 305.5, high.y1, 353.5, high.y1 + 4.0, "vsw")

    # tie beside Q6, down to the terminator's ground
    canvas.place("ptap1", {"w": "2u", "l": "6u"}, 326.5, 147.0)
    canvas.rect("Metal1", 326.5, 109.5, 328.5, 153.0, "gnd")

    # emitter sink and the output capacitors
    sink = canvas.place("rppd", resistor("output_buffer.spice", "xrsink"), 306.0, 125.0)
    low, high = resistor_pins(sink)
    canvas.rect("Metal1", high.x1, high.y1, high.x2, 134.5, "e6")
    canvas.rect("Metal2", high.x1, high.y1, high.x2, emitter.y2, "e6")
    canvas.via("e6", Box(high.x1, high.y1, high.x2, 134.5), "Metal1", "Metal2")
    canvas.stack("e6", Box(high.x1, 136.0, high.x2, 144.0), "Metal2", "TopMetal2")
    canvas.rect("TopMetal2", high.x1, 136.0, 372.0, 144.0, "e6")
    canvas.rect("Metal1", low.x1, low.y1 - 1.5, low.x2, low.y2, "gnd")
    canvas.rect("Metal2", 310.0, 2.0, 322.0, low.y2, "gnd")
    canvas.via("gnd", Box(310.0, low.y1 - 1.5, 322.0, low.y2), "Metal1", "Metal2")
    plates = [cmim(canvas, 356.0, y, 80, 40) for y in (88.0, 132.0)]
    for plate, base_plate in plates:
        canvas.box("TopMetal1", plate, "e6")
        canvas.box("Metal5", base_plate, "rf_out")
    canvas.via("e6", Box(358.0, 136.0, 372.0, 144.0), "TopMetal1", "TopMetal2")
    canvas.rect("TopMetal1", 360.0, 120.0, 370.0, 140.0, "e6")
    link = canvas.rect("Metal5", 356.0, 127.0, 436.0, 133.0, "rf_out")
    terminator = canvas.place("rppd", resistor("output_buffer.spice", "xrterm"), 340.0, 110.0)
    low, high = resistor_pins(terminator)
    canvas.stack("rf_out", Box(339.5, high.y1, 342.5, 114.5), "Metal1", "Metal5")
    canvas.rect("Metal5", 339.5, high.y1, 357.0, 114.5, "rf_out")
    canvas.rect("Metal1", 320.0, low.y1 - 0.6, low.x2, low.y2, "gnd")
    canvas.via("gnd", Box(320.0, low.y1 - 0.6, 322.0, low.y2), "Metal1", "Metal2")

    # both bottom plates feed the link along its length, and the pin sits at its end
    canvas.route("rf_out", link, "Metal5", fed="along")
    canvas.label("Metal5", Box(link.x2 - 8.0, link.y1, link.x2, link.y2), "rf_out")


# ground ring with its substrate ties

WIDTH = 440.0
HEIGHT = 330.0


def ring(canvas):
    ground_ring(canvas, WIDTH, HEIGHT)
    canvas.label("Metal2", Box(200.0, 2.0, 210.0, 6.0), "gnd")

    # the row's ties down to the ring
    canvas.rect("Metal2", 297.0, 2.0, 299.0, 153.5, "gnd")
    canvas.via("gnd", Box(297.0, 101.0, 299.0, 103.0), "Metal1", "Metal2")
    canvas.via("gnd", Box(297.0, 151.5, 299.0, 153.5), "Metal1", "Metal2")


def build():
    canvas = Canvas("lna_core")
    terminals, sense, base, strap = q1_row(canvas)
    sense_pull_down(canvas, sense)
    vcas, tank_run = cascode(canvas, sense)
    header(canvas)
    input_side(canvas, base, strap)
    follower(canvas)
    cascode_bias(canvas, vcas)
    mirror(canvas, terminals[REFERENCE])
    tank_side(canvas, tank_run)
    ring(canvas)
    return canvas


save(build(), "layout/lna_core.py")
