import dataclasses

# the kit's routing layers, bottom up, each with the widest spacing of its table in the technology LEF (um)
CLEARANCE = {
    "Metal1": 0.6, "Metal2": 0.6, "Metal3": 0.6, "Metal4": 0.6, "Metal5": 0.6,
    "TopMetal1": 1.64, "TopMetal2": 5.0,
}
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND")


class LefError(ValueError):
    pass


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: list  # (layer, (x1, y1, x2, y2)) in um


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rect(box):
    return "RECT " + " ".join(number(value) for value in box) + " ;"


def inside(box, outline):
    return outline[0] <= box[0] and outline[1] <= box[1] and box[2] <= outline[2] and box[3] <= outline[3]


def checked(where, layer, box, outline):
    if layer not in CLEARANCE:
        raise LefError(f"{where}: {layer} is not a routing layer of the kit")
    x1, y1, x2, y2 = box
    if not (x1 < x2 and y1 < y2):
        raise LefError(f"{where}: {layer} box {box} has no area")
    if not inside(box, outline):
        raise LefError(f"{where}: {layer} box {box} lies outside the outline {outline}")
    return tuple(float(value) for value in box)


def subtract(outline, holes):
    # The outline is cut on every hole edge into a grid; free cells are joined into runs up each
    # column, and neighbouring columns with the same runs into one rectangle.
    holes = [(max(h[0], outline[0]), max(h[1], outline[1]), min(h[2], outline[2]), min(h[3], outline[3]))
             for h in holes]
    holes = [h for h in holes if h[0] < h[2] and h[1] < h[3]]
    xs = sorted({outline[0], outline[2], *(h[0] for h in holes), *(h[2] for h in holes)})
    ys = sorted({outline[1], outline[3], *(h[1] for h in holes), *(h[3] for h in holes)})

    columns = []
    for x1, x2 in zip(xs, xs[1:]):
        runs, start = [], None
        for y1, y2 in zip(ys, ys[1:]):
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            free = not any(h[0] < x < h[2] and h[1] < y < h[3] for h in holes)
            if free and start is None:
                start = y1
            if not free and start is not None:
                runs.append((start, y1))
                start = None
        if start is not None:
            runs.append((start, ys[-1]))
        columns.append((x1, x2, runs))

    boxes, open_runs = [], {}
    for x1, x2, runs in columns:
        following = {}
        for run in runs:
            following[run] = open_runs.pop(run, x1)
        for (y1, y2), start in open_runs.items():
            boxes.append((start, y1, x1, y2))
        open_runs = following
    for (y1, y2), start in open_runs.items():
        boxes.append((start, y1, xs[-1], y2))
    return sorted(boxes)


def obstructions(outline, pins, metal):
    # every layer that holds metal is blocked over the whole outline, less each pin of that layer
    # grown by the layer's clearance, so that a router reaches an edge pin and nothing else
    found = {}
    for layer in CLEARANCE:
        if not metal.get(layer):
            continue
        grow = CLEARANCE[layer]
        holes = [tuple(round(value, 3) for value in (box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow))
                 for pin in pins for shape_layer, box in pin.shapes if shape_layer == layer]
        found[layer] = subtract(outline, holes)
    return found


def abstract(name, outline, pins, metal, title):
    outline = tuple(float(value) for value in outline)
    if not (outline[0] < outline[2] and outline[1] < outline[3]):
        raise LefError(f"{name}: the outline {outline} has no area")

    # refusals
    named = []
    for pin in pins:
        if pin.name in (other.name for other in named):
            raise LefError(f"{name}: pin {pin.name} is given twice")
        if pin.direction not in DIRECTIONS:
            raise LefError(f"{name}: pin {pin.name} has direction {pin.direction!r}, not one of {DIRECTIONS}")
        if pin.use not in USES:
            raise LefError(f"{name}: pin {pin.name} has use {pin.use!r}, not one of {USES}")
        if not pin.shapes:
            raise LefError(f"{name}: pin {pin.name} has no shape")
        shapes = [(layer, checked(f"{name} pin {pin.name}", layer, box, outline)) for layer, box in pin.shapes]
        named.append(Pin(pin.name, pin.direction, pin.use, shapes))
    pins = named
    for layer, boxes in metal.items():
        for box in boxes:
            checked(f"{name} metal", layer, box, outline)

    width, height = outline[2] - outline[0], outline[3] - outline[1]
    lines = [
        f"# {title}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {number(-outline[0])} {number(-outline[1])} ;",
        f"  FOREIGN {name} ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin in pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        for layer in CLEARANCE:
            boxes = sorted(box for shape_layer, box in pin.shapes if shape_layer == layer)
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {pin.name}"]

    blocked = obstructions(outline, pins, metal)
    if blocked:
        lines.append("  OBS")
        for layer, boxes in blocked.items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {rect(box)}" for box in boxes]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path, name, outline, pins, metal, title):
    text = abstract(name, outline, pins, metal, title)
    with open(path, "w") as handle:
        handle.write(text)
    return text
