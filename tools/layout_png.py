"""Picture of a drawn cell for the docs: its GDS rendered with the kit's KLayout layer colours.

    $PYTHON_EXE tools/layout_png.py build/layout/radlet_sw.gds docs/layout_radlet_sw.png

Run by `make pictures` (the python that has the klayout module). The PNG is a generated file,
written from the GDS that `make layout` draws; it fails when the GDS, the layer properties or the
klayout module is missing, or when the cell is empty.
"""

import os
import sys
from pathlib import Path

WIDTH, HEIGHT = 900, 700


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: layout_png.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        print(f"layout_png: {gds}: no such file (make layout)", file=sys.stderr)
        return 1
    lyp = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not lyp.is_file():
        print(f"layout_png: {lyp}: no layer properties (PDK_ROOT)", file=sys.stderr)
        return 1
    try:
        import klayout.lay as lay
    except ImportError as why:
        print(f"layout_png: the klayout module is needed ({why})", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    top = view.cellview(0).layout().top_cell()
    if top is None or top.bbox().empty():
        print(f"layout_png: {gds}: no drawn cell", file=sys.stderr)
        return 1
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"layout_png: {top.name} ({top.dbbox().width():.1f} x {top.dbbox().height():.1f} um) -> {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
