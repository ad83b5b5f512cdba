# Picture of a layout
#
# Run with klayout -zz -r layout/picture.py -rd gds=FILE -rd png=FILE.

import os
import pya

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# keep the top cell's port names only, the generators' labels crowd them out
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for layer in layout.layer_indexes():
            texts = list(cell.shapes(layer).each(pya.Shapes.STexts))
            for shape in texts:
                cell.shapes(layer).erase(shape)

# show it with the kit's colours
view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# frame the top cell with a small margin
bounds = top.dbbox()
margin = 0.02 * bounds.width()
view.zoom_box(bounds.enlarged(margin, margin))
width = 1400
height = int(width * (bounds.height() + 2 * margin) / (bounds.width() + 2 * margin))
view.save_image(png, width, height)
print(f"picture: {png}, {width} x {height} pixels")
