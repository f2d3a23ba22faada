"""Generates the layout pictures doc/layout_CELL.png from build/gds/CELL.gds.

Run from the project's root as klayout -zz -r layout/png.py, optionally with
-rd cells="bias_ota error_amp".
"""

import os
import sys

import klayout.lay as lay

ROOT = os.getcwd()
DEFAULT_CELLS = ["core", "bias_ota", "error_amp"]
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SIDE = 800  # pixels on the longer side of the cell
LIMIT = 150_000


def picture(name):
    source = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    target = os.path.join(ROOT, "doc", f"layout_{name}.png")
    if not os.path.exists(source):
        raise FileNotFoundError(source)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = SIDE / max(box.width(), box.height())
    view.save_image(target, max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))
    size = os.path.getsize(target)
    if size > LIMIT:
        raise RuntimeError(f"{target} is {size} bytes, above {LIMIT}")
    return target


def main(names):
    if not os.path.exists(PROPERTIES):
        print(f"png: no layer properties at {PROPERTIES}")
        return 1
    failed = []
    for name in names:
        try:
            print(f"png: {name} -> {os.path.relpath(picture(name), ROOT)}")
        except Exception as error:
            print(f"png: {name}: {error}")
            failed.append(name)
    return 1 if failed else 0


status = main(globals().get("cells", " ".join(DEFAULT_CELLS)).split())
if status:
    sys.exit(status)
