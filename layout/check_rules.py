import argparse
import math
import os
import re
import sys
from collections import Counter

import klayout.db as db

# layer numbers, from the layer definitions of the kit's KLayout DRC deck
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
TRANS = (26, 0)
IND = (27, 0)
NWELL = (31, 0)
EMWIND = (33, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule values, from the kit's default rule table (LU_b, M1_e, M1_f, Mn_e, Mn_f, TM2_bR)
TIE_DISTANCE_UM = 20.0
SPACING_RULES = [
    # rule, layer, space, width above, parallel run above (um)
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
] + [
    rule
    for number in range(2, 6)
    for rule in ((f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                 (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def read_top(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise RuleError(f"{path}: not a readable layout ({str(err).splitlines()[0]})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name!r}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]

    cell.flatten(-1, True)
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def place(layout, box):
    scale = layout.dbu
    return (f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to "
            f"({box.right * scale:.3f}, {box.top * scale:.3f}) um")


# substrate tie distance (LU.b)

def substrate_areas(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nsd_block = shapes(layout, cell, NSD_BLOCK)

    # pwell, nactiv, pactiv, ptap and nact_fet as the IHP-SG13G2 DRC rule deck
    # derives them (common derivations), with the cell's box as its chip extent
    digisub = shapes(layout, cell, DIGISUB)
    digisub_rim = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - digisub_rim
    nplus = (activ - (psd + nsd_block)) & pwell
    ptap = ((activ & psd) & pwell).merged()

    # The deck's LU.b (7.2 Latch-up) takes every ptap as a tie, which admits the
    # uncontacted P+ ring of an npn13G2. A tie here must also cover a Cont under
    # Metal1, like the contacted ntap that the deck's maximal rule set derives.
    landed = shapes(layout, cell, CONT) & shapes(layout, cell, METALS["Metal1"])
    tie = ptap.covering(landed & ptap)
    return nplus.merged(), tie.merged()


def disk(radius):
    # the polygon lies inside the circle, so a distance is never understated,
    # and between vertices it is overstated by at most 0.008 percent
    return db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def beyond(nplus, tie, radius):
    if radius <= 0:
        return nplus - tie
    return nplus - tie.minkowski_sum(disk(radius))


def tie_distance(layout, cell, path):
    nplus, tie = substrate_areas(layout, cell)
    if nplus.is_empty():
        raise RuleError(f"{path}: no N+ area outside NWell in {cell.name} (wrong layer map or wrong file)")
    if tie.is_empty():
        raise RuleError(f"{path}: N+ area but no contacted substrate tie in {cell.name}")

    # bisect on the radius, in database units, for the smallest disk around
    # the ties that covers every N+ area
    span = nplus.bbox() + tie.bbox()
    low = 0
    high = int(math.ceil(math.hypot(span.width(), span.height()))) + 1
    if not beyond(nplus, tie, high).is_empty():
        raise RuleError(f"{path}: distance search did not converge")
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, tie, middle).is_empty():
            high = middle
        else:
            low = middle

    violations = [
        f"LU.b Activ: N+ area {place(layout, piece.bbox())} lies over "
        f"{TIE_DISTANCE_UM:g} um from a substrate tie"
        for piece in beyond(nplus, tie, to_dbu(layout, TIE_DISTANCE_UM)).each()
    ]
    return high * layout.dbu, violations


# wide-metal spacing

def spacing_markers(layout, metal, wide, space, run):
    # shielding is off: with it, the metal's own copy of a wide line hides a
    # facing wide line, and two wide lines at any gap report nothing
    pairs = metal.separation_check(
        wide, to_dbu(layout, space), False, db.Metrics.Projection, None,
        to_dbu(layout, run) + 1, None, False)

    # each gap is found once from either side, so markers are merged
    markers = pairs.polygons().merged()
    return markers, pairs


def spacing_violations(layout, cell):
    count = 0
    violations = []
    for rule, layer, space, width, run in SPACING_RULES:
        metal = shapes(layout, cell, METALS[layer])
        if metal.is_empty():
            continue

        half = to_dbu(layout, width / 2)
        body = metal - shapes(layout, cell, IND) if rule == "TM2.bR" else metal
        wide = body.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        markers, pairs = spacing_markers(layout, metal, wide, space, run)
        for marker in markers.each():
            gap = min(pair.distance() for pair in pairs.each() if marker.bbox().contains(pair.bbox().center()))
            count += 1
            violations.append(
                f"{rule} {layer}: space {gap * layout.dbu:.3f} um under {space:g} um "
                f"at {place(layout, marker.bbox())}")
    return count, violations


# emitter windows of the npn13G2 devices

def window_size(layout, polygon):
    box = polygon.bbox()
    return tuple(sorted((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))))


def no_npn(layout, cell, path):
    for name, layer in (("emitter window (EmWind)", EMWIND), ("npn marker (TRANS)", TRANS)):
        found = shapes(layout, cell, layer)
        if not found.is_empty():
            raise RuleError(f"{path}: {name} at {place(layout, found.bbox())} in {cell.name}, "
                            f"which --no-npn says holds no npn13G2")


def emitter_mismatches(layout, cell, path):
    windows = shapes(layout, cell, EMWIND)
    if windows.is_empty():
        raise RuleError(f"{path}: no emitter window (EmWind) in {cell.name}, so no npn13G2 to compare "
                        f"(give --no-npn for a cell without one)")
    devices = shapes(layout, cell, TRANS)
    stray = windows.not_inside(devices)
    if not stray.is_empty():
        raise RuleError(f"{path}: emitter window outside TRANS at {place(layout, stray.bbox())}")

    # one entry per device, the set of its window sizes
    found = []
    for device in devices.each():
        inside = windows.inside(db.Region(device))
        sizes = tuple(sorted({window_size(layout, window) for window in inside.each()}))
        if sizes:
            found.append((device.bbox(), sizes))

    # The matched row holds most of the core's devices, so the size that most
    # devices share stands for the row's.
    common = Counter(sizes for _, sizes in found).most_common(1)[0][0]
    violations = [
        f"npn13G2 at {place(layout, box)}: emitter window "
        f"{', '.join(f'{short:.3f} x {long:.3f}' for short, long in sizes)} um, "
        f"where the others have {', '.join(f'{short:.3f} x {long:.3f}' for short, long in common)} um"
        for box, sizes in found if sizes != common
    ]
    return len(violations), len(found), violations


def check_netlist(path, cell_name):
    try:
        with open(path, encoding="latin-1") as handle:
            text = handle.read()
    except OSError as err:
        raise RuleError(f"cannot read netlist {path}: {err}") from None
    names = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    if cell_name.lower() not in names:
        raise RuleError(f"{path}: no .subckt {cell_name}, so the layout is not the circuit simulated")


def check(path, cell_name=None, netlist=None, npn=True):
    layout, cell = read_top(path, cell_name)
    if netlist:
        check_netlist(netlist, cell.name)
    distance, tie_violations = tie_distance(layout, cell, path)
    count, space_violations = spacing_violations(layout, cell)
    figures = {"tie_distance_max_um": distance, "wide_spacing_violations": count}

    # a cell without npn13G2 has no emitter to compare, so it reports the count of devices
    # alone and leaves out the mismatch figure, which a row then can't read as a pass
    if npn:
        mismatches, devices, emitter_violations = emitter_mismatches(layout, cell, path)
        figures["emitter_mismatch_count"] = mismatches
    else:
        no_npn(layout, cell, path)
        devices, emitter_violations = 0, []
    figures["npn_count"] = devices
    return figures, tie_violations + space_violations + emitter_violations


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Substrate tie distance (LU.b), wide-metal spacing and npn13G2 emitter sizes of a GDS, "
                    "measured with KLayout.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="SPICE netlist that must define the checked cell ($SIGNOFF_NETLIST)")
    parser.add_argument("--no-npn", action="store_true",
                        help="the cell holds no npn13G2: fail on any emitter window or npn marker, "
                             "and print no emitter mismatch figure")
    args = parser.parse_args(argv)

    try:
        figures, violations = check(args.gds, args.cell, args.netlist, npn=not args.no_npn)
    except RuleError as err:
        print(f"check_rules: {err}", file=sys.stderr)
        return 1

    print(f"tie_distance_max_um = {figures['tie_distance_max_um']:.6g}")
    for name in ("wide_spacing_violations", "emitter_mismatch_count", "npn_count"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    for line in violations:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
