# -----------------------------------------------------------------------------
# plot.py  PNG view of the drawn MEPR
# -----------------------------------------------------------------------------
# Needs the Python that carries the klayout module ($PYTHON_EXE).
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LAYERS = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
CAPTION = "eletia MEPR, drawn by layout/mepr.tcl, rendered by layout/plot.py"


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: no layout at {gds}, run make layout first")

    # device and element labels only clutter the view
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
            for shape in texts:
                cell.shapes(index).erase(shape)

    # caption on a layer of its own, under the array
    box = top.dbbox()
    note = layout.layer(63, 0)
    text = db.DText(CAPTION, db.DTrans(box.left, box.bottom - 12.0))
    top.shapes(note).insert(text)
    marked = png + ".gds"
    layout.write(marked)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-font", "0")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "8")
    view.set_config("text-color", "#000000")
    view.load_layout(marked, True)
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_box(box.enlarged(8.0, 20.0))
    view.save_image(png, 1800, 360)
    os.remove(marked)
    print(f"plot.py: wrote {png} from {gds}")


if __name__ == "__main__":
    main(os.path.join(ROOT, "build", "layout", "mepr.gds"),
         os.path.join(ROOT, "doc", "mepr_layout.png"))
