"""Layout picture."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from . import tech

# Fill colour of each layer drawn, the others hidden
COLOURS = {
    tech.NWELL: 0xc8f0c8, tech.DIFF: 0x2e9e2e, tech.TAP: 0x1f6f1f, tech.POLY: 0xd03030,
    tech.LI: 0x9a7fd1, tech.MET1: 0x3b6fd8, tech.MET2: 0xd040d0, tech.MET3: 0x20b0b0,
    tech.MET4: 0xd0a020, tech.CAPM: 0x806020,
}
WELLS = (tech.NWELL,)


def render(gds: Path, png: Path, width: int = 1600) -> Path:
    """Draw the top cell of `gds` into `png`, `width` pixels wide, height to scale."""
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()

    # Show the listed layers in their colours
    properties = view.begin_layers()
    while not properties.at_end():
        layer = properties.current()
        match = [colour for key, colour in COLOURS.items()
                 if key.pair == (layer.source_layer, layer.source_datatype)]
        if match:
            layer.fill_color = layer.frame_color = match[0]
            stipple = any(key.pair == (layer.source_layer, layer.source_datatype) for key in WELLS)
            layer.dither_pattern = 5 if stipple else 1
        else:
            layer.visible = False
        view.set_layer_properties(properties, layer)
        properties.next()

    view.zoom_fit()
    extent = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(width * extent.height() / extent.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m intratherm.render",
                                     description="Draw a layout's top cell into a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    args = parser.parse_args(argv)
    try:
        print(f"wrote {render(args.gds, args.png, args.width)}")
    except FileNotFoundError as err:
        print(f"render: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
