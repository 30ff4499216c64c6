import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STYLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def plot(cell, width=900, target=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(os.path.join(ROOT, "build", "layout", f"{cell}.gds"), False)
    view.load_layer_props(STYLE)
    # the PCells' own annotation layers would hide the devices at this scale
    for layer in view.each_layer():
        if layer.source_layer in (51, 63):
            layer.visible = False
    view.max_hier()
    box = view.cellview(0).cell.dbbox() if target is None else target
    box = box.enlarged(box.width() * 0.02, box.width() * 0.02)
    view.zoom_box(box)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(target and os.path.join("/tmp", f"{cell}_zoom.png") or os.path.join(ROOT, "doc", f"layout_{cell}.png"),
                                 width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["preamp", "latch"]:
        plot(name)
