import os
import sys

import klayout.lay as lay

# boundary and implants, which only cloud the picture
HIDDEN = {
    (235, 4),
    (93, 44),
    (94, 20),
    (95, 20),
    (86, 20),
    (125, 44),
}

WIDTH = 1600
HEIGHT_LIMIT = 1600
SIZE_LIMIT = 400_000


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    layout_path, image_path = argv[1], argv[2]
    if not os.path.isfile(layout_path):
        sys.exit(f"error: no layout {layout_path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(layout_path, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    if top is None or top.bbox().empty():
        sys.exit(f"error: {layout_path} has no top cell with shapes")

    # only drawn layers that hold shapes
    used = {(info.layer, info.datatype) for index, info in zip(layout.layer_indexes(), layout.layer_infos())
            if not top.bbox_per_layer(index).empty()}
    node = view.begin_layers()
    while not node.at_end():
        layer = node.current()
        key = (layer.source_layer, layer.source_datatype)
        if key not in used or key in HIDDEN:
            layer.visible = False
            view.set_layer_properties(node, layer)
        node.next()

    view.zoom_fit()
    box = top.dbbox()
    height = max(200, min(HEIGHT_LIMIT, int(WIDTH * box.height() / box.width())))
    view.save_image(image_path, WIDTH, height)

    size = os.path.getsize(image_path)
    if size > SIZE_LIMIT:
        sys.exit(f"error: {image_path} is {size} bytes, more than {SIZE_LIMIT}")
    print(f"{image_path}: {WIDTH} x {height} px, {size // 1000} kB, layout {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
