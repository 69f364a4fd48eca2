# render a GDS to PNG, headless: $PYTHON_EXE layout/render.py IN.gds OUT.png
import sys
import klayout.lay as lay

COLOURS = {  # layer/datatype: fill colour
    (64, 20): 0xc8c8ff, (65, 20): 0x40c040, (65, 44): 0x2080ff, (66, 20): 0xe03030,
    (67, 20): 0xa0a0ff, (68, 20): 0x4060ff, (69, 20): 0xe0a020, (70, 20): 0x20c0c0,
    (71, 20): 0xc040c0, (72, 20): 0x806040, (89, 44): 0xf0f000,
}
v = lay.LayoutView()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.load_layout(sys.argv[1], True)
v.clear_layers()
for (l, d), c in COLOURS.items():
    p = lay.LayerProperties()
    p.source = "%d/%d@1" % (l, d)
    p.fill_color = c
    p.frame_color = c
    p.dither_pattern = 1 if l != 64 else 5
    v.insert_layer(v.end_layers(), p)
v.max_hier()
v.zoom_fit()
v.save_image(sys.argv[2], 1400, 850)
