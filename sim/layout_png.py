# KLayout batch script (klayout -zz -r sim/layout_png.py): draws one cell of a GDS into a small PNG.
# env: GDS, CELL, OUT (png path), LYP (optional layer properties, the kit's sky130A.lyp). Used by sim/datasheet.py.
import pya, os
gds = os.environ["GDS"]; cell = os.environ["CELL"]; out = os.environ["OUT"]
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
ci = lv.load_layout(gds, True)
lay = lv.cellview(ci).layout()
top = lay.cell(cell)
lv.select_cell(top.cell_index(), ci)
lyp = os.environ.get("LYP")
if lyp and os.path.isfile(lyp):
    lv.load_layer_props(lyp)
lv.add_missing_layers()
lv.max_hier()
lv.zoom_fit()
lv.save_image(out, 800, 230)
print("PNG", out, os.path.getsize(out))
