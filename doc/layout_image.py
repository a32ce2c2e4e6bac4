# Generator of doc/core_layout.png from the layouts in build/layout (make layout-image)
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
output = os.path.join(root, "doc", "core_layout.png")
merged = os.path.join(root, "build", "layout", "core_leaves.gds")

# leaves side by side, 5 um apart
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core_leaves")
x = 0.0
for name in ["romvik_amp", "romvik_resistors", "romvik_testload", "romvik_peak"]:
    path = os.path.join(root, "build", "layout", name + ".gds")
    if not os.path.exists(path):
        raise SystemExit("layout_image: %s is missing, run make layout first" % path)
    part = pya.Layout()
    part.read(path)
    source = part.cell(name)
    box = source.dbbox()
    target = layout.create_cell(name)
    target.copy_tree(source)
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 5.0
layout.write(merged)

view = pya.LayoutView()
view.load_layout(merged, True)
view.load_layer_props(os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(output, 1200, 480)
print("wrote", output)
