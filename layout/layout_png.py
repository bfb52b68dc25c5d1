"""Small PNG of the drawn hogback_core, for the documentation."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, stipple
LAYERS = [
    ((64, 18), 0xc0c0c0, 0x808080, 1),   # deep n-well
    ((64, 20), 0xa0c8a0, 0x408040, 1),   # n-well
    ((65, 20), 0x40c040, 0x208020, 0),   # diffusion
    ((66, 20), 0xd04040, 0x902020, 0),   # poly
    ((67, 20), 0x8080ff, 0x4040c0, 0),   # local interconnect
    ((68, 20), 0x4060ff, 0x2030a0, 0),   # metal1
    ((69, 20), 0xe070e0, 0xa040a0, 0),   # metal2
    ((70, 20), 0x40c0c0, 0x208080, 0),   # metal3
    ((89, 44), 0xffc040, 0xc08000, 1),   # MIM capacitor
    ((71, 20), 0xe0a040, 0xa06020, 1),   # metal4
]


def main(gds, png, width=420):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), fill, frame, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
