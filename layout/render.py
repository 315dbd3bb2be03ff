import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    layout_path, image_path = sys.argv[1:]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(layout_path, True)

    # KIT COLOURS
    kit = os.environ.get("PDK_ROOT", "")
    properties = Path(kit, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if kit and properties.is_file():
        view.load_layer_props(str(properties))
        view.add_missing_layers()
    else:
        print(f"render.py: {properties} not found, default colours", file=sys.stderr)

    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(image_path, WIDTH, height)


if __name__ == "__main__":
    main()
