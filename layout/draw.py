"""Draw the layout cells into build/gds/CELL.gds.

Run from the project's root as klayout -zz -r layout/draw.py, optionally with
-rd cells="bias_ota error_amp", and with KLAYOUT_PATH on the kit's klayout folder.
"""

import importlib
import os
import sys
import traceback

import klayout.db as db

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

DEFAULT_CELLS = ["core", "bias_ota", "error_amp"]
OUTPUT = os.path.join(ROOT, "build", "gds")


def draw(name):
    module = importlib.import_module(f"layout.{name}")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top = module.draw(layout)
    if top is None or top.name != name:
        raise RuntimeError(f"layout.{name}.draw did not return a top cell named {name}")

    # One flat cell per file, so the kit's subcell names never clash between files.
    top.flatten(True)
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path = os.path.join(OUTPUT, f"{name}.gds")
    layout.write(path, options)
    return path


def main(names):
    if db.Library.library_by_name("SG13_dev") is None:
        print("draw: the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
        return 1
    os.makedirs(OUTPUT, exist_ok=True)
    failed = []
    for name in names:
        try:
            print(f"draw: {name} -> {os.path.relpath(draw(name), ROOT)}")
        except Exception:
            traceback.print_exc()
            failed.append(name)
    if failed:
        print("draw: failed: " + " ".join(failed))
        return 1
    return 0


status = main(globals().get("cells", " ".join(DEFAULT_CELLS)).split())
if status:
    sys.exit(status)
