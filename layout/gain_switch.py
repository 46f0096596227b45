import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.draw import METALS, Box, Canvas, cmim, ground_ring, mos_params, mos_strips, resistor, resistor_pins, save  # noqa: E402

CELL = "gain_switch_body.spice"

WIDTH = 296.0
HEIGHT = 196.0

# dc blocks, 75 um square, the bypass row along the top edge and the shunt row below it
LEFT_X = 14.0
RIGHT_X = 136.0
TOP_Y = 110.0
BOTTOM_Y = 12.0
CAP_SIZE = 75

# the switches sit between the two columns of dc blocks, each with a tie on both sides
SWITCH_X = 104.0
BYPASS_Y = 118.0
SHUNT_Y = 14.0
TIE_LEFT = 100.5
TIE_RIGHT = 108.5

# the switches' strips are widened on metal1 alone: metal2 and metal3 over them as well took
# the fingers' coupling from 10 to over 50 fF, which shorted the off bypass at 2.44 GHz
FINGER_TOP = "Metal1"

# gate resistors beside the switches, their far pins on metal2 risers into the channel
BYPASS_GATE_X = 96.0
SHUNT_GATE_X = 98.5

# the shunt switch's gate resistor hangs on the same phase as the bypass's gate resistor
SHUNT_PHASE = "bypass_on"

# channel between the rows: the long channel-level resistors, and the logic's outputs on metal3
CHANNEL_RESISTOR_X = 118.0
SHUNT_LEVEL_Y = 91.0
BYPASS_LEVEL_Y = 104.0
LEVEL_X = 118.1
TRACK_START = 95.5

# mode logic: one column a gate input, the nMOS below and the pMOS above a band of metal3 tracks
LOGIC_X = 236.0
LOGIC_PITCH = 5.0
NMOS_Y = 89.0
PMOS_Y = 101.5
GATE_Y = 92.2
TRACKS = {"en": 93.6, "gain": 94.6, "en_b": 95.6, "en_n": 96.6, "en_core": 97.6, "bypass_on": 98.6,
          "bypass_off": 99.6}
TRACK_WIDTH = 0.4

# gate net, then (device, source, drain) for the nMOS and for the pMOS
COLUMNS = [
    ("en", ("xenb_n", "gnd", "en_b"), ("xenb_p", "vcc", "en_b")),
    ("gain", ("xnand_n2", "gnd", "stack"), ("xnand_p2", "vcc", "en_n")),
    ("en", ("xnand_n1", "stack", "en_n"), ("xnand_p1", "vcc", "en_n")),
    ("en_n", ("xcore_n", "gnd", "en_core"), ("xcore_p", "vcc", "en_core")),
    ("en_b", ("xnor_n1", "gnd", "bypass_on"), ("xnor_p1", "vcc", "nor_stack")),
    ("gain", ("xnor_n2", "gnd", "bypass_on"), ("xnor_p2", "nor_stack", "bypass_on")),
    ("bypass_on", ("xoff_n", "gnd", "bypass_off"), ("xoff_p", "vcc", "bypass_off")),
]

# the logic's pins leave on metal4 leads to the top edge
LEADS = {"en": 275.0, "gain": 279.0, "en_core": 283.0, "vcc": 287.0}


def cap(canvas, x, y, top_net, bottom_net):
    top, bottom = cmim(canvas, x, y, CAP_SIZE, CAP_SIZE)
    canvas.box("TopMetal1", top, top_net)
    canvas.box("Metal5", bottom, bottom_net)
    return top, bottom


def tie(canvas, x, y1, y2):
    canvas.place("ptap1", {"w": "2u", "l": f"{y2 - y1:g}u"}, x, y1)
    return canvas.rect("Metal1", x, y1, x + 2.0, y2, "gnd")


def fingers(canvas, device, outer, inner, reach):
    # strips widened along their length up to FINGER_TOP, then on metal2 and metal3 from the
    # end towards each net's bus at the height reach gives; outer strips are the first,
    # third and fifth
    strips = mos_strips(device)
    if len(strips) != 5:
        raise RuntimeError(f"{len(strips)} strips in a four-finger switch")
    layers = METALS[:METALS.index(FINGER_TOP) + 1]
    drawn = []
    for index, strip in enumerate(strips):
        net = outer if index % 2 == 0 else inner
        finger = Box(strip.cx - 0.155, strip.y1, strip.cx + 0.155, strip.y2)
        for layer in layers:
            canvas.box(layer, finger, net)
        if len(layers) > 1:
            canvas.via(net, finger, "Metal1", FINGER_TOP)
        y = reach[net]
        if y < finger.y1:
            end = Box(finger.x1, finger.y1, finger.x2, finger.y1 + 1.0)
        else:
            end = Box(finger.x1, finger.y2 - 1.0, finger.x2, finger.y2)
        for layer in ("Metal2", "Metal3"):
            canvas.rect(layer, finger.x1, min(y, end.y1), finger.x2, max(y, end.y2), net)
        if FINGER_TOP != "Metal3":
            canvas.via(net, end, FINGER_TOP, "Metal3")
        drawn.append((net, finger))
    return drawn


def gate_strap(canvas, device, x, y):
    # the four gates joined in poly below the active, contacted left of it
    gates = device.boxes("GatPoly")
    canvas.rect("GatPoly", x - 1.0, y - 0.68, max(gate.x2 for gate in gates), y - 0.18)
    canvas.rect("Cont", x - 0.85, y - 0.51, x - 0.69, y - 0.35)
    canvas.rect("ThickGateOx", x - 1.2, y - 0.9, x + 3.89, y + 0.5)
    return Box(x - 1.0, y - 0.68, x - 0.5, y - 0.18)


def gate_resistor(canvas, x, y, name):
    return resistor_pins(canvas.place("rppd", resistor(CELL, name), x, y))


def riser(canvas, net, pin, y1, y2):
    # metal2 from a resistor pin, 0.4 um wide on the pin's centre
    pad = canvas.rect("Metal1", pin.cx - 0.2, pin.y1 - 0.05, pin.cx + 0.2, pin.y2 + 0.05, net)
    canvas.via(net, pad, "Metal1", "Metal2")
    return canvas.rect("Metal2", pin.cx - 0.2, min(y1, pin.y1), pin.cx + 0.2, max(y2, pin.y2), net)


def track_via(canvas, net, x1, x2):
    y = TRACKS[net]
    canvas.via(net, Box(x1, y, x2, y + TRACK_WIDTH), "Metal2", "Metal3")


# bypass: switch between its two dc blocks, its gate resistor and the output's level resistor

def bypass(canvas):
    top_in, bottom_in = cap(canvas, LEFT_X, TOP_Y, "rf_in", "bypass_in")
    top_out, bottom_out = cap(canvas, RIGHT_X, TOP_Y, "bypass_out", "rf_out")

    switch = canvas.place("nmosHV", mos_params(CELL, "xbypass"), SWITCH_X, BYPASS_Y)
    length = BYPASS_Y + float(mos_params(CELL, "xbypass")["w"].removesuffix("u")) / 4
    drawn = fingers(canvas, switch, "bypass_in", "bypass_out", {"bypass_in": BYPASS_Y - 4.0,
                                                                "bypass_out": length + 4.0})

    # bypass_in: fingers down to a metal3 bus, stacked to metal5 and over to its dc block
    canvas.rect("Metal3", 92.0, BYPASS_Y - 4.0, drawn[-1][1].x2, BYPASS_Y - 2.5, "bypass_in")
    canvas.stack("bypass_in", Box(92.0, BYPASS_Y - 6.0, 98.0, BYPASS_Y - 2.5), "Metal3", "Metal5")
    canvas.rect("Metal5", bottom_in.x2 - 1.0, BYPASS_Y - 6.0, 98.0, BYPASS_Y - 2.5, "bypass_in")

    # bypass_out: fingers up to a bus, stacked to topmetal1 and over to the top plate
    bus = Box(drawn[1][1].x1, length + 2.0, 124.0, length + 4.0)
    canvas.box("Metal2", bus, "bypass_out")
    canvas.box("Metal3", bus, "bypass_out")
    canvas.via("bypass_out", bus, "Metal2", "Metal3")
    stack = canvas.stack("bypass_out", Box(120.0, bus.y1 - 1.0, 124.0, bus.y2 + 1.0), "Metal3", "TopMetal1")
    canvas.rect("TopMetal1", stack.x1, stack.y1, top_out.x1 + 1.0, stack.y2, "bypass_out")

    # ties on both sides, clear of the gate's metal1 below the left one
    tie(canvas, TIE_LEFT, BYPASS_Y + 1.5, length)
    tie(canvas, TIE_RIGHT, BYPASS_Y, length)
    canvas.rect("Metal1", TIE_LEFT, length, TIE_LEFT + 2.0, HEIGHT - 6.0, "gnd")
    canvas.rect("Metal1", TIE_RIGHT, length, TIE_RIGHT + 2.0, HEIGHT - 6.0, "gnd")

    # gate through its resistor from bypass_on
    pad = gate_strap(canvas, switch, SWITCH_X, BYPASS_Y)
    near, far = gate_resistor(canvas, BYPASS_GATE_X, BYPASS_Y, "xrbypass_gate")
    canvas.rect("Metal1", near.x1, pad.y1 + 0.03, pad.x2, near.y2, "bypass_gate")
    riser(canvas, "bypass_on", far, TRACKS["bypass_on"], far.y2)
    track_via(canvas, "bypass_on", far.cx - 0.2, far.cx + 0.2)

    # level resistor of bypass_out, between the bus and the bypass_off riser
    level = canvas.place("rppd", resistor(CELL, "xrbypass_out"), CHANNEL_RESISTOR_X, 150.0)
    low, high = resistor_pins(level)
    up = canvas.rect("Metal1", high.x1 + 0.08, high.y1, high.x2 - 0.08, bus.y2, "bypass_out")
    canvas.via("bypass_out", Box(up.x1, bus.y1, up.x2, bus.y2), "Metal1", "Metal2")
    pad = canvas.rect("Metal1", LEVEL_X, low.y1 - 0.05, LEVEL_X + 0.4, low.y2 + 0.05, "bypass_off")
    canvas.via("bypass_off", pad, "Metal1", "Metal2")

    # rf_in lead over both input plates to the top edge; rf_out from the output's bottom plate
    return top_in, bottom_in, bottom_out


def rf_pins(canvas, top_in, top_shunt, bottom_out):
    lead = canvas.rect("TopMetal2", 40.0, top_shunt.y1 + 1.0, 60.0, HEIGHT, "rf_in")
    for plate in (top_in, top_shunt):
        canvas.via("rf_in", Box(40.0, plate.y1 + 1.0, 60.0, plate.y2 - 1.0), "TopMetal1", "TopMetal2")
    canvas.route("rf_in", Box(40.0, top_shunt.y2, 60.0, HEIGHT), "TopMetal2", axis="y")
    canvas.route("rf_in", Box(40.0, lead.y1, 60.0, top_shunt.y2), "TopMetal2", fed="along")
    canvas.label("TopMetal2", Box(40.0, HEIGHT - 10.0, 60.0, HEIGHT), "rf_in")

    tab = canvas.rect("Metal5", bottom_out.x2 - 1.0, 140.0, 224.0, bottom_out.y2, "rf_out")
    canvas.stack("rf_out", Box(214.0, 140.0, 224.0, bottom_out.y2), "Metal5", "TopMetal2")
    lead = canvas.rect("TopMetal2", 214.0, 140.0, 224.0, HEIGHT, "rf_out")
    canvas.route("rf_out", tab, "Metal5", fed="along", axis="x")
    canvas.route("rf_out", Box(lead.x1, lead.y1, lead.x2, bottom_out.y2), "TopMetal2", fed="along")
    canvas.route("rf_out", Box(lead.x1, bottom_out.y2, lead.x2, HEIGHT), "TopMetal2")
    canvas.label("TopMetal2", Box(214.0, HEIGHT - 10.0, 224.0, HEIGHT), "rf_out")


# shunt branch: the dc blocks at the inductors' pins and the switched foot of lshunt

def shunt(canvas):
    top_shunt, bottom_shunt = cap(canvas, LEFT_X, BOTTOM_Y, "rf_in", "shunt_top")
    top_match, bottom_match = cap(canvas, RIGHT_X, BOTTOM_Y, "match_foot", "gnd")

    switch = canvas.place("nmosHV", mos_params(CELL, "xshunt"), SWITCH_X, SHUNT_Y)
    length = SHUNT_Y + float(mos_params(CELL, "xshunt")["w"].removesuffix("u")) / 4
    drawn = fingers(canvas, switch, "gnd", "shunt_foot", {"gnd": length + 3.0, "shunt_foot": SHUNT_Y - 4.0})

    # shunt_foot: fingers down to a metal3 bus and a stack to its pin on the bottom edge
    foot = canvas.rect("Metal3", 100.0, 1.0, 108.0, SHUNT_Y - 2.0, "shunt_foot")
    canvas.stack("shunt_foot", Box(100.0, 1.0, 108.0, 9.0), "Metal3", "TopMetal2")
    canvas.route("shunt_foot", foot, "Metal3", axis="y")
    canvas.label("TopMetal2", Box(100.0, 1.0, 108.0, 9.0), "shunt_foot")

    # ground: fingers up to a metal2 bus over both ties
    tie(canvas, TIE_LEFT, SHUNT_Y + 1.5, length)
    tie(canvas, TIE_RIGHT, SHUNT_Y, length)
    canvas.rect("Metal1", TIE_LEFT, length, TIE_LEFT + 2.0, length + 3.0, "gnd")
    canvas.rect("Metal1", TIE_RIGHT, 6.0, TIE_RIGHT + 2.0, length + 3.0, "gnd")
    bus = canvas.rect("Metal2", TIE_LEFT, length + 1.5, TIE_RIGHT + 2.0, length + 3.0, "gnd")
    for x in (TIE_LEFT, TIE_RIGHT):
        canvas.via("gnd", Box(x, bus.y1, x + 2.0, bus.y2), "Metal1", "Metal2")

    # gate through its resistor, whose far pin rises to the phase's track
    pad = gate_strap(canvas, switch, SWITCH_X, SHUNT_Y)
    near, far = gate_resistor(canvas, SHUNT_GATE_X, SHUNT_Y, "xrshunt_gate")
    canvas.rect("Metal1", near.x1, pad.y1 + 0.03, pad.x2, near.y2, "shunt_gate")
    riser(canvas, SHUNT_PHASE, far, far.y1, TRACKS["bypass_off"] + TRACK_WIDTH)
    track_via(canvas, SHUNT_PHASE, far.cx - 0.2, far.cx + 0.2)

    # shunt_top: a tab from the bottom plate down to its pin
    tab = canvas.rect("Metal5", 18.0, 0.0, 34.0, bottom_shunt.y1 + 1.0, "shunt_top")
    canvas.stack("shunt_top", Box(18.0, 0.0, 34.0, 8.0), "Metal5", "TopMetal2")
    canvas.route("shunt_top", tab, "Metal5", axis="y")
    canvas.label("TopMetal2", Box(18.0, 0.0, 34.0, 8.0), "shunt_top")

    # match_foot: a lead over the top plate down to its pin; the bottom plate to the ring
    lead = canvas.rect("TopMetal2", 165.0, 0.0, 181.0, 50.0, "match_foot")
    canvas.via("match_foot", Box(165.0, top_match.y1 + 1.0, 181.0, 49.0), "TopMetal1", "TopMetal2")
    canvas.route("match_foot", Box(165.0, 0.0, 181.0, top_match.y1), "TopMetal2", axis="y")
    canvas.route("match_foot", Box(165.0, top_match.y1, 181.0, lead.y2), "TopMetal2", fed="along")
    canvas.label("TopMetal2", Box(165.0, 0.0, 181.0, 8.0), "match_foot")
    canvas.rect("Metal5", 195.0, 2.0, 205.0, bottom_match.y1 + 1.0, "gnd")
    canvas.stack("gnd", Box(195.0, 2.0, 205.0, 6.0), "Metal1", "Metal5")
    return top_shunt, bottom_shunt


# channel: the long level resistors of bypass_in and shunt_top, and the bypass_off riser

def channel(canvas, bottom_in, bottom_shunt):
    for name, y, net, plate in (("xrshunt_top", SHUNT_LEVEL_Y, "shunt_top", bottom_shunt),
                                ("xrbypass_in", BYPASS_LEVEL_Y, "bypass_in", bottom_in)):
        # laid along the channel, the bypass_off pin at the right
        device = canvas.place("rppd", resistor(CELL, name), CHANNEL_RESISTOR_X, y, rotation=90)
        start, end = resistor_pins(device)
        pad = canvas.rect("Metal1", LEVEL_X, start.y1, LEVEL_X + 0.4, start.y2, "bypass_off")
        canvas.via("bypass_off", pad, "Metal1", "Metal2")
        stack = canvas.stack(net, Box(end.x2 - 1.5, end.y1 - 0.3, end.x2, end.y2 + 0.3), "Metal1", "Metal5")
        if plate.y2 < stack.y1:
            canvas.rect("Metal5", stack.x1, plate.y2 - 1.0, stack.x2, stack.y2, net)
        else:
            canvas.rect("Metal5", stack.x1, stack.y1, stack.x2, plate.y1 + 1.0, net)
    canvas.rect("Metal2", LEVEL_X, SHUNT_LEVEL_Y, LEVEL_X + 0.4, 150.0, "bypass_off")
    track_via(canvas, "bypass_off", LEVEL_X, LEVEL_X + 0.4)


# mode logic on the right, its outputs along the channel and its pins up to the top edge

def logic(canvas):
    spans = {net: [] for net in TRACKS}
    for index, (gate_net, (nmos_name, nmos_source, nmos_drain), (pmos_name, pmos_source, pmos_drain)) in \
            enumerate(COLUMNS):
        x = LOGIC_X + index * LOGIC_PITCH
        nmos = canvas.place("nmosHV", mos_params(CELL, nmos_name), x, NMOS_Y)
        pmos = canvas.place("pmosHV", mos_params(CELL, pmos_name), x, PMOS_Y)
        n_source, n_drain = mos_strips(nmos)
        p_source, p_drain = mos_strips(pmos)

        # sources to the rails, unless they sit in a stack
        if nmos_source == "gnd":
            canvas.rect("Metal1", n_source.x1, NMOS_Y - 1.2, n_source.x2, n_source.y2, "gnd")
        if pmos_source == "vcc":
            canvas.rect("Metal1", p_source.x1, p_source.y1, p_source.x2, PMOS_Y + 5.3, "vcc")

        # gate: the two poly gates joined, a contacted pad below the tracks, a metal2 stub up
        n_gate, p_gate = nmos.boxes("GatPoly")[0], pmos.boxes("GatPoly")[0]
        canvas.rect("GatPoly", n_gate.x1, n_gate.y2 - 0.1, n_gate.x2, p_gate.y1 + 0.1)
        canvas.rect("GatPoly", x - 0.2, GATE_Y - 0.4, n_gate.x2, GATE_Y + 0.4)
        for left in (x - 0.1, x + 0.3):
            canvas.rect("Cont", left, GATE_Y - 0.08, left + 0.16, GATE_Y + 0.08)
        pad = canvas.rect("Metal1", x - 0.75, GATE_Y - 0.18, x + 0.55, GATE_Y + 0.18, gate_net)
        canvas.via(gate_net, Box(pad.x1, pad.y1, pad.x1 + 0.4, pad.y2), "Metal1", "Metal2")
        stub = Box(pad.x1 + 0.045, pad.y1, pad.x1 + 0.355, TRACKS[gate_net] + TRACK_WIDTH)
        canvas.box("Metal2", stub, gate_net)
        track_via(canvas, gate_net, stub.x1, stub.x2)
        spans[gate_net].append(stub)

        # drains on metal2 to their tracks
        drains = []
        if nmos_drain in TRACKS:
            drains.append((nmos_drain, Box(n_drain.cx - 0.155, n_drain.y2 - 0.5, n_drain.cx + 0.155, n_drain.y2)))
        if pmos_drain in TRACKS:
            drains.append((pmos_drain, Box(p_drain.cx - 0.155, p_drain.y1, p_drain.cx + 0.155, p_drain.y1 + 0.5)))
        for net, pad in drains:
            canvas.box("Metal1", pad, net)
            canvas.via(net, pad, "Metal1", "Metal2")
        if len({net for net, _ in drains}) > 1:
            raise RuntimeError(f"column {index} drains two nets onto tracks")
        if drains:
            net = drains[0][0]
            low = min([pad.y1 for _, pad in drains] + [TRACKS[net]])
            high = max([pad.y2 for _, pad in drains] + [TRACKS[net] + TRACK_WIDTH])
            line = canvas.rect("Metal2", drains[0][1].x1, low, drains[0][1].x2, high, net)
            track_via(canvas, net, line.x1, line.x2)
            spans[net].append(line)
    return spans


def series_links(canvas):
    x1 = LOGIC_X + 1 * LOGIC_PITCH
    x2 = LOGIC_X + 2 * LOGIC_PITCH
    canvas.rect("Metal1", x1 + 0.9, NMOS_Y, x2 + 0.23, NMOS_Y + 0.36, "stack")
    x4 = LOGIC_X + 4 * LOGIC_PITCH
    x5 = LOGIC_X + 5 * LOGIC_PITCH
    canvas.rect("Metal1", x4 + 0.9, PMOS_Y + 3.64, x5 + 0.23, PMOS_Y + 4.0, "nor_stack")


def logic_rails_and_pins(canvas, spans):
    right = LOGIC_X + (len(COLUMNS) - 1) * LOGIC_PITCH

    # ground rail over a substrate tie, into the right side of the ring
    canvas.place("ptap1", {"w": f"{WIDTH - 6.0 - (LOGIC_X - 2.0):g}u", "l": "2u"}, LOGIC_X - 2.0, NMOS_Y - 3.0)
    canvas.rect("Metal1", LOGIC_X - 2.0, NMOS_Y - 3.0, WIDTH - 2.0, NMOS_Y - 1.0, "gnd")

    # supply rail over a well tie, up to its lead
    canvas.place("ntap1", {"w": f"{right + 3.0 - (LOGIC_X - 2.0):g}u", "l": "1.2u"}, LOGIC_X - 2.0, PMOS_Y + 5.2)
    canvas.rect("NWell", LOGIC_X - 2.62, PMOS_Y - 0.62, right + 1.75, PMOS_Y + 6.64)
    canvas.rect("Metal1", LOGIC_X - 2.0, PMOS_Y + 5.2, LEADS["vcc"] + 2.0, PMOS_Y + 6.4, "vcc")
    canvas.stack("vcc", Box(LEADS["vcc"], PMOS_Y + 5.2, LEADS["vcc"] + 2.0, PMOS_Y + 6.4), "Metal1", "Metal4")

    # tracks, the outputs running left along the channel to the switches
    for net, y in TRACKS.items():
        low = min(span.x1 for span in spans[net])
        high = max(span.x2 for span in spans[net])
        if net in ("bypass_on", "bypass_off"):
            low = TRACK_START
        if net in LEADS:
            high = LEADS[net] + 2.0
        canvas.rect("Metal3", low, y, high, y + TRACK_WIDTH, net)

    # metal4 leads to the top edge, each labelled there
    for net, x in LEADS.items():
        y = TRACKS[net] if net in TRACKS else PMOS_Y + 5.2
        if net in TRACKS:
            canvas.via(net, Box(x, y, x + 2.0, y + TRACK_WIDTH), "Metal3", "Metal4")
        canvas.rect("Metal4", x, y, x + 2.0, HEIGHT, net)
        canvas.label("Metal4", Box(x, HEIGHT - 8.0, x + 2.0, HEIGHT), net)


# ground ring with its substrate ties

def ring(canvas):
    ground_ring(canvas, WIDTH, HEIGHT)
    canvas.label("Metal2", Box(140.0, HEIGHT - 6.0, 150.0, HEIGHT - 2.0), "gnd")


def build():
    canvas = Canvas("gain_switch")
    top_in, bottom_in, bottom_out = bypass(canvas)
    top_shunt, bottom_shunt = shunt(canvas)
    rf_pins(canvas, top_in, top_shunt, bottom_out)
    channel(canvas, bottom_in, bottom_shunt)
    spans = logic(canvas)
    series_links(canvas)
    logic_rails_and_pins(canvas, spans)
    ring(canvas)
    return canvas


save(build(), "layout/gain_switch.py")
