"""Generates doc/plots/layout.png from build/layout/quad.gds."""

import argparse
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]

# GDS layer, fill colour, frame colour, drawing order from the bottom
LAYERS = [
    ((64, 20), 0xd0e0ff, 0x8090c0),  # nwell
    ((65, 20), 0x60c060, 0x308030),  # diffusion
    ((66, 20), 0xe04040, 0xa02020),  # poly
    ((67, 20), 0xb070e0, 0x8040b0),  # local interconnect
    ((68, 20), 0x4080ff, 0x2050c0),  # metal1
    ((69, 20), 0xff80c0, 0xc05090),  # metal2
    ((70, 20), 0x40d0d0, 0x209090),  # metal3
    ((71, 20), 0xffb040, 0xc08020),  # metal4
    ((89, 44), 0x606060, 0x303030),  # MIM top plate
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), fill, frame in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=ROOT / "build" / "layout" / "quad.gds", type=pathlib.Path)
    parser.add_argument("--png", default=ROOT / "doc" / "plots" / "layout.png", type=pathlib.Path)
    parser.add_argument("--width", default=1400, type=int)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout.py: {args.gds} not found; run make layout first")
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    main()
