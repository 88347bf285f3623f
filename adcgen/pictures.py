"""Pictures of the tiles for the design notes, drawn from their GDS."""

import argparse
from pathlib import Path

from .kit import LAYERS

# drawn layers only, so that the pictures stay small and readable: name, colour, dither pattern
SHOWN = (("NWell", 0xd0d0d0, 1), ("Activ", 0x00a000, 5), ("GatPoly", 0xd00000, 5),
         ("Metal1", 0x3050ff, 9), ("Metal2", 0xb000b0, 13), ("Metal3", 0x008080, 13),
         ("Metal4", 0xc08000, 13))
WIDTH = 600


def picture(gds, png, width=WIDTH):
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"no GDS file at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for name, colour, pattern in SHOWN:
        layer, datatype = LAYERS[name]
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.visible = True
        view.insert_layer(view.end_layers(), properties)
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.resize(width, height)
    view.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen pictures")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="doc/images")
    args = parser.parse_args(argv)
    for gds in args.gds:
        print(picture(gds, Path(args.out) / (Path(gds).stem + ".png")))


if __name__ == "__main__":
    main()
