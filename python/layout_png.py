"""Small PNG of a drawn cell, a tall cell cut into pieces laid side by side, bottom piece first."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawn layers of IHP SG13G2 worth seeing: (layer, datatype, colour)
LAYERS = [
    ((31, 0), 0xC8E6C9),   # NWell
    ((1, 0), 0x4CAF50),    # Activ
    ((5, 0), 0xE53935),    # GatPoly
    ((8, 0), 0x1E88E5),    # Metal1
    ((10, 0), 0x8E24AA),   # Metal2
    ((30, 0), 0xFB8C00),   # Metal3
    ((50, 0), 0x00ACC1),   # Metal4
    ((67, 0), 0x6D4C41),   # Metal5
    ((36, 0), 0xFDD835),   # MIM
    ((126, 0), 0x757575),  # TopMetal1
]


def render(gds, cell, png, width, pieces=8):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise ValueError(f"{gds} holds no cell {cell}")

    # a new top that holds the pieces side by side
    whole = layout.cell(cell).bbox()
    count = max(1, min(pieces, round((whole.height() / whole.width()) ** 0.5 / 2)))
    step = -(-whole.height() // count)
    gap = whole.width() // 2
    shown = layout.create_cell(f"{cell}_pieces")
    for number in range(count):
        bottom = whole.bottom + number * step
        piece = layout.clip(layout.cell(cell).cell_index(), db.Box(whole.left, bottom, whole.right, bottom + step))
        shift = db.Trans(number * (whole.width() + gap) - whole.left, -bottom)
        shown.insert(db.CellInstArray(piece, shift))
    box = shown.dbbox()
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = shown
    view.clear_layers()
    for (number, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.005, box.height() * 0.02))
    view.save_image(str(png), width, height)
    return width, height, count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="column")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    render(args.gds, args.cell, args.png, args.width)


if __name__ == "__main__":
    sys.exit(main())
