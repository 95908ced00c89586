# houmz_out layout picture
import os

import pya

gds = 'build/gds/houmz_out.gds'
png = 'doc/houmz_out_layout.png'

# devices and metals, lowest first, each a flat colour
shown = [((1, 0), 0x40a040), ((128, 0), 0xc08040), ((8, 0), 0x2060ff), ((10, 0), 0xd04040),
         ((30, 0), 0x20b0b0), ((50, 0), 0xb040b0), ((67, 0), 0xc0a000), ((36, 0), 0x808080),
         ((126, 0), 0x604020)]

view = pya.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for (number, datatype), colour in shown:
    props = pya.LayerPropertiesNode()
    props.source = f'{number}/{datatype}@1'
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('text-visible', 'false')
view.zoom_fit()
view.save_image_with_options(png, 1200, 650, 0, 0, 0, pya.DBox(), False)
print(f'houmz_out: wrote {png}, {os.path.getsize(png) // 1024} kB')
