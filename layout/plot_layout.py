import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/lna_core.gds"
IMAGE = "doc/layout.png"
WIDTH = 1000

# drawn layers only; the kit's implant, marker and via layers would hide the wiring
SHOWN = [
    ("NWell", 31, "#a0c8a0"), ("Activ", 1, "#40a040"), ("GatPoly", 5, "#c04040"),
    ("Metal1", 8, "#4060e0"), ("Metal2", 10, "#d0a020"), ("Metal3", 30, "#40b0b0"),
    ("Metal4", 50, "#b040b0"), ("Metal5", 67, "#8080c0"), ("TopMetal1", 126, "#e08040"),
    ("TopMetal2", 134, "#806040"),
]


def draw(source=GDS, target=IMAGE, width=WIDTH):
    if not os.path.exists(source):
        sys.exit(f"{source} is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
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
    for number in (8, 10, 30, 50, 67, 126, 134):
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/25@{index + 1}"
        props.name = "labels"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # the image takes the cell's own aspect, with a small margin
    box = view.cellview(index).cell.dbbox().enlarged(4.0, 4.0)
    height = int(width * box.height() / box.width())
    os.makedirs(os.path.dirname(target), exist_ok=True)
    view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
    print(f"wrote {target} ({os.path.getsize(target) // 1024} kB)")


def main():
    draw(sys.argv[1] if len(sys.argv) > 1 else GDS, sys.argv[2] if len(sys.argv) > 2 else IMAGE)


if __name__ == "__main__":
    main()
