"""Generates the layout pictures doc/layout_CELL.png (lna_cg, lna_cs, lna_mirror, lna_esd, lna_bias, lna_decap,
lna_core_place, lna_core, lna_ip) from the GDS that the layout scripts wrote in build/gds/ (run `make layout-png`;
$PYTHON_EXE has the klayout module).
Drawn with the kit's layer properties (sg13g2.lyp), all hierarchy levels shown, on a white background.
"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ["lna_cg", "lna_cs", "lna_mirror", "lna_esd", "lna_bias", "lna_decap", "lna_core_place", "lna_core", "lna_ip"]
MAX_BYTES = 300_000


def picture(name, width=1000):
    gds = os.path.join(ROOT, "build", "gds", name + ".gds")
    if not os.path.exists(gds):
        raise SystemExit("missing %s: run `make layout` first" % gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    out = os.path.join(ROOT, "doc", "layout_%s.png" % name)
    bb = view.active_cellview().cell.dbbox()
    height = max(200, int(width * bb.height() / max(bb.width(), 1e-3)))
    view.save_image(out, width, min(height, 1400))
    size = os.path.getsize(out)
    if size > MAX_BYTES:
        raise SystemExit("%s is %d bytes, over %d" % (out, size, MAX_BYTES))
    print("%s: %d bytes" % (out, size))


if __name__ == "__main__":
    os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
    for n in sys.argv[1:] or CELLS:
        picture(n)
