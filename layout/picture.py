# Datasheet picture of a layout cell
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, by GDS layer and datatype, with the label layers that carry
# the port names. Cuts are left out: at the scale of a whole cell they hide
# the wiring.
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20),
    (70, 20), (71, 20), (89, 44), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5),
}

PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Write a PNG picture of a GDS cell with the kit's layer colours.")
    parser.add_argument("--gds", default="build/gds/servo_opamp.gds")
    parser.add_argument("--cell", default="servo_opamp")
    parser.add_argument("--out", default="doc/servo_opamp_layout.png")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse_arguments(argv)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PROPERTIES)
    print(f"picture: reading {arguments.gds} cell {arguments.cell}", flush=True)
    layout = db.Layout()
    layout.read(arguments.gds)
    if not layout.has_cell(arguments.cell):
        print(f"picture: {arguments.gds} holds no cell {arguments.cell}", file=sys.stderr)
        return 2
    cell = layout.cell(arguments.cell)
    bounds = cell.dbbox()

    # Open the cell with every level of the hierarchy drawn
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    for level in range(3):
        view.set_config(f"grid-style{level}", "invisible")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")

    # Magic writes its labels turned and scaled; draw them upright instead
    view.set_config("apply-text-trans", "false")
    index = view.load_layout(arguments.gds, False)
    view.cellview(index).set_cell_name(arguments.cell)
    view.load_layer_props(properties)
    view.max_hier()

    # Hide implants, markers and everything not in SHOWN
    found = view.begin_layers()
    while not found.at_end():
        node = found.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        found.next()

    # Frame the cell with a margin and keep its aspect
    margin = 0.04 * max(bounds.width(), bounds.height())
    frame = bounds.enlarged(margin, margin)
    height = round(arguments.width * frame.height() / frame.width())
    view.zoom_box(frame)
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    view.save_image(arguments.out, arguments.width, height)
    print(f"picture: wrote {arguments.out}, {arguments.width} x {height} px, "
          f"cell {bounds.width():.2f} x {bounds.height():.2f} um", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
