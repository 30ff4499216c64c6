import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

if "SG13_dev" not in db.Library.library_names():
    # plain python: load the kit's PCell library the way its autorun macro does
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: E402,F401

import latch  # noqa: E402
import preamp  # noqa: E402

folder = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "layout")
os.makedirs(folder, exist_ok=True)
for module in (latch, preamp):
    drawing = module.draw()
    drawing.write(os.path.join(folder, f"{drawing.cell.name}.gds"))
    print(f"wrote {drawing.cell.name}.gds: {drawing.cell.dbbox().width():.2f} x {drawing.cell.dbbox().height():.2f} um")
