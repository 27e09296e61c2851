"""Generates docs/plots/layout_ffe.png: the drawn fogrx_ffe (build/layout/fogrx_ffe.gds, from `make layout`) with
the kit's layer colours, its size in the title and two rulers giving the block's width and height in um.

    $PYTHON_EXE layout/plot_layout.py      (KLayout's Python module)
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/fogrx_ffe.gds"
PNG = ROOT / "docs/plots/layout_ffe.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not GDS.exists():
        sys.exit(f"no {GDS.relative_to(ROOT)}: run `make layout LAYOUT=draw` first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    w, h = box.width(), box.height()
    # rulers just outside the block: width under it, height at its left
    for p1, p2 in (((box.left, box.bottom - 3), (box.right, box.bottom - 3)),
                   ((box.left - 3, box.bottom), (box.left - 3, box.top))):
        a = lay.Annotation()
        a.p1, a.p2 = db.DPoint(*p1), db.DPoint(*p2)
        a.style = lay.Annotation.StyleArrowBoth
        a.fmt = "$D um"
        view.insert_annotation(a)
    # put the block's size in a title over it
    title = lay.Annotation()
    title.p1 = title.p2 = db.DPoint(box.left - 18, box.top + 5)
    title.style = lay.Annotation.StyleLine
    title.fmt = f"fogrx_ffe  {w:.1f} x {h:.1f} um  ({w * h:.0f} um^2)"
    view.insert_annotation(title)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(db.DBox(box.left - 20, box.bottom - 10, box.right + 4, box.top + 10))
    view.save_image(str(PNG), 640, int(640 * (h + 20) / (w + 24)))
    print(f"wrote {PNG.relative_to(ROOT)}: fogrx_ffe {w:.1f} x {h:.1f} um ({w * h:.0f} um^2 bounding box)")


if __name__ == "__main__":
    main()
