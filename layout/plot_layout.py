import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.text import Text  # noqa: E402

MACRO = ("build/gds/lna_macro.gds", "doc/layout.png")
CORE = ("build/gds/lna_core.gds", "doc/layout_core.png")
WIDTH = 1000
DPI = 100
LABEL_PURPOSE = 25
EDGE_UM = 20.0
MARGIN_UM = (45.0, 15.0)
LINE_POINTS = 9
COLOURS = 64
BACKING = {"boxstyle": "square,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.85}

# drawn layers only; the kit's implant, marker and via layers would hide the wiring
SHOWN = [
    ("NWell", 31, "#a0c8a0"), ("Activ", 1, "#40a040"), ("GatPoly", 5, "#c04040"),
    ("Metal1", 8, "#4060e0"), ("Metal2", 10, "#d0a020"), ("Metal3", 30, "#40b0b0"),
    ("Metal4", 50, "#b040b0"), ("Metal5", 67, "#8080c0"), ("TopMetal1", 126, "#e08040"),
    ("TopMetal2", 134, "#806040"),
]
METALS = (8, 10, 30, 50, 67, 126, 134)

# offset in points and alignment of a label by the side of the cell that its pin lies on
PLACES = {
    "left": ((-5, 0), "right", "center"),
    "right": ((5, 0), "left", "center"),
    "top": ((0, 5), "center", "bottom"),
    "bottom": ((0, -5), "center", "top"),
    "inside": ((4, 4), "left", "bottom"),
}


def top_labels(layout):
    """Names and places (um) of the texts on the metals' label layers in the top cell."""
    top = layout.top_cell()
    labels = []
    for number in METALS:
        index = layout.find_layer(number, LABEL_PURPOSE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.dtext.string, shape.dtext.x, shape.dtext.y))
    return sorted(labels, key=lambda label: (-label[2], label[1]))


def side(box, x, y):
    distances = {"left": x - box.left, "right": box.right - x, "bottom": y - box.bottom, "top": box.top - y}
    nearest = min(distances, key=distances.get)
    return nearest if distances[nearest] < EDGE_UM else "inside"


def render(source, target, box, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.clear_layers()
    for name, number, colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/0@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.save_image_with_options(target, width, height, 0, 0, 0, box, False)


def place_labels(figure, axis, box, labels):
    """Annotates each pin outside its edge, moving a label along the edge while it overlaps another."""
    renderer = figure.canvas.get_renderer()
    placed = []
    for name, x, y in labels:
        where = side(box, x, y)
        (dx, dy), horizontal, vertical = PLACES[where]
        for step in range(12):
            shift = step * LINE_POINTS
            offset = (dx + shift, dy) if where in ("top", "bottom") else (dx, dy - shift)
            note = axis.annotate(name, (x, y), xytext=offset, textcoords="offset points", fontsize=8,
                                 ha=horizontal, va=vertical, bbox=BACKING,
                                 arrowprops={"arrowstyle": "-", "linewidth": 0.5} if step else None)
            # the text alone, since an annotation's extent takes in its leader
            note.update_positions(renderer)
            extent = Text.get_window_extent(note, renderer).expanded(1.1, 1.2)
            if not any(extent.overlaps(other) for other in placed):
                break
            note.remove()
        else:
            sys.exit(f"no free place for the label {name}")
        axis.plot([x], [y], "k.", markersize=3)
        placed.append(extent)


def draw(source, target, width=WIDTH):
    if not os.path.exists(source):
        sys.exit(f"{source} is missing; run make layout first")
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cell()
    outline = cell.dbbox()

    # the margin leaves room for the pin names, which are drawn outside the cell where they can be
    box = outline.enlarged(*MARGIN_UM)
    height = int(width * box.height() / box.width())
    with tempfile.TemporaryDirectory() as folder:
        raster = os.path.join(folder, "layout.png")
        render(source, raster, box, width, height)
        image = plt.imread(raster)

    figure = plt.figure(figsize=(width / DPI, height / DPI), dpi=DPI)
    axis = figure.add_axes((0, 0, 1, 1))
    axis.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest")
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.axis("off")

    # drawn leaves are named, and the kit's pcells are not
    for instance in cell.each_inst():
        if instance.cell.is_proxy():
            continue
        leaf = instance.dbbox()
        axis.text(leaf.left + 4, leaf.top - 4, instance.cell.name, fontsize=9, fontweight="bold",
                  ha="left", va="top", color="#303030", bbox=BACKING)
    place_labels(figure, axis, outline, top_labels(layout))

    # an adaptive palette keeps the hatched drawing to a third of its size in full colour
    os.makedirs(os.path.dirname(target), exist_ok=True)
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    with Image.open(target) as picture:
        reduced = picture.convert("RGB").quantize(COLOURS)
    reduced.save(target, optimize=True)
    print(f"wrote {target} ({os.path.getsize(target) // 1024} kB)")


def main():
    if len(sys.argv) == 3:
        draw(sys.argv[1], sys.argv[2])
    elif len(sys.argv) == 1:
        for source, target in (MACRO, CORE):
            draw(source, target)
    else:
        sys.exit("usage: python3 layout/plot_layout.py [GDS PNG]")


if __name__ == "__main__":
    main()
