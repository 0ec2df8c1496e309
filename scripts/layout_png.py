# Run by KLayout with -rd gds=IN.gds -rd png=OUT.png [-rd width=900]; only the layers that
# show the structure are drawn.
import klayout.db as db
import klayout.lay as lay

SHOWN = {
    (65, 20): 0x00a000,   # diff
    (66, 20): 0xd02020,   # poly
    (67, 20): 0x9090ff,   # li1
    (68, 20): 0x2040ff,   # met1
    (69, 20): 0xc000c0,   # met2
    (70, 20): 0x00b0b0,   # met3
    (71, 20): 0xff9000,   # met4
    (72, 20): 0x808000,   # met5
    (89, 44): 0x606060,   # capm
}

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    color = SHOWN.get((props.source_layer, props.source_datatype))
    props.visible = color is not None
    if color is not None:
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 5
    view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
size = int(globals().get("width", "900"))
box = view.active_cellview().cell.dbbox()
view.save_image(png, size, max(1, int(size * box.height() / box.width())))
