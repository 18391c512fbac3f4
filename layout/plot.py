"""Plot of a layout (KLayout, a few layers): the drawn core, build/layout/biquad1.gds ->
doc/layout.png, by default; `plot.py GDS PNG [WIDTH HEIGHT]` for another (ctrl's routed
block: make ctrl-png)."""
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = (sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/biquad1.gds", "doc/layout.png"))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
# layer/datatype, colour: wells, diffusion, poly, metals 1..5, MIM
for (l, d, colour) in [(64, 18, "#d9d2e9"), (64, 20, "#cfe2f3"), (65, 20, "#38761d"),
                       (66, 20, "#cc0000"), (68, 20, "#3d85c6"), (69, 20, "#e69138"),
                       (70, 20, "#8e7cc3"), (71, 20, "#6aa84f"), (72, 20, "#999999"),
                       (89, 44, "#bf9000")]:
    p = lay.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.fill_color = p.frame_color = int(colour[1:], 16)
    p.dither_pattern = 5 if l in (64, 72) else 2
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.zoom_fit()
size = tuple(map(int, sys.argv[3:5])) if len(sys.argv) > 4 else (900, 1400)
view.save_image(png, *size)
cell = view.cellview(0).layout().top_cell()
b = cell.dbbox()
print(f"{cell.name}: {b.width():.1f} x {b.height():.1f} um = {b.width() * b.height() / 1e6:.3f} mm2")
