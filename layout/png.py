# ------------------------------------------------------------------------------
# png.py              PNG of a GDS in the kit's colours
# ------------------------------------------------------------------------------
import os
import pya

# ---- options (-rd) -----------------------------------------------------------
gds = globals().get("gds", "build/gds/vq_core.gds")
png = globals().get("png", "doc/img/vq_core_layout.png")
size = int(globals().get("size", "800"))
lyp = globals().get("lyp", os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# ---- layout ------------------------------------------------------------------
layout = pya.Layout()
layout.read(gds)
top_only = globals().get("labels", "all") == "top"   # -rd labels=top: the top cell's labels alone
top = layout.top_cell()
for cell in layout.each_cell():             # keep the port labels (datatype 25), drop the kit's texts
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25 or (top_only and cell.cell_index() != top.cell_index()):
            for shape in [s for s in cell.shapes(index).each(pya.Shapes.STexts)]:
                cell.shapes(index).erase(shape)

# ---- view --------------------------------------------------------------------
view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(lyp)
view.max_hier()
hidden = {63, 51, 52, 189, 40}   # text, device and substrate markers
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if node.source_layer in hidden:
        node.visible = False
        view.set_layer_properties(it, node)
    it.next()
for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                   ("default-text-size", "0.7"), ("text-color", "#000000"), ("text-font", "0")):
    view.set_config(key, value)

# ---- image -------------------------------------------------------------------
if "box" in globals():                      # -rd box=x0,y0,x1,y1 (um), a zoom
    x0, y0, x1, y1 = (float(v) for v in box.split(","))
    view.zoom_box(pya.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
view.save_image(png, size, size)
