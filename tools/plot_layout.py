import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Metal3 and Metal4 are drawn above the rest, so the tracks stay readable.
LAYERS = [
    ((31, 0), "#e8e8c8", "NWell"),
    ((14, 0), "#f4c6c6", "pSD"),
    ((1, 0), "#2e8b57", "Activ"),
    ((128, 0), "#b22222", "PolyRes"),
    ((5, 0), "#d2691e", "GatPoly"),
    ((8, 0), "#4169e1", "Metal1"),
    ((10, 0), "#9acd32", "Metal2"),
    ((30, 0), "#ff8c00", "Metal3"),
    ((50, 0), "#8a2be2", "Metal4"),
]


def area_um2(layout, top):
    box = top.dbbox()
    return box.width() * box.height(), box


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=420)
    # Blended fills turn wide gates over diffusion and well almost black.
    parser.add_argument("--opaque", action="store_true")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cells()[0]
    area, box = area_um2(layout, top)
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.clear_layers()
    for (layer, datatype), color, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 0
        props.transparent = not args.opaque
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(args.png, args.width, height)

    size = os.path.getsize(args.png)
    print(f"{top.name}: {box.width():.2f} um x {box.height():.2f} um, area {area:.0f} um2")
    print(f"{args.png}: {args.width} x {height} pixels, {size} bytes")
    if size > 100_000:
        sys.exit(f"{args.png} is over 100 kB")


if __name__ == "__main__":
    main()
