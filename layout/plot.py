# Writes doc/integrator_layout.png from build/gds/integrator.gds
import pya

view = pya.LayoutView()
view.load_layout("build/gds/integrator.gds", True)
view.max_hier()
layers = {(1, 0): 0x30a030, (5, 0): 0xd03030, (8, 0): 0x3050d0, (31, 0): 0xc0c0c0, (50, 0): 0x20a0a0,
          (67, 0): 0xd0a020, (126, 0): 0x905020, (36, 0): 0x808080}
view.clear_layers()
for (number, datatype), color in layers.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image("doc/integrator_layout.png", 900, 600)
