"""Picture of a drawn cell for the documents"""

# Run by KLayout: klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG -rd lyp=LYP
import pya

WIDTH = 900

# Read the cell with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# Keep the cell's aspect ratio, with room for the scale bar
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width()) + 60

# Write the image with a note of where it comes from
image = view.get_image(WIDTH, height)
image.setText("Comment", f"Written by make plots (tools/plot_layout.py) from {gds}")
if not image.save(png):
    raise SystemExit(f"plot_layout: could not write {png}")
print(f"plot_layout: wrote {png} ({WIDTH} x {height})")
