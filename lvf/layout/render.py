"""Headless PNG view of a GDS cell with KLayout's LayoutView (klayout.lay), for documentation and review.

Only the layers that show the structure are drawn (wells, diffusion/tap, poly, contacts, li1, met1, met2,
met3 and their cuts, pin labels); implants, lvtn and npc are left out so the routing stays readable.
"""
from pathlib import Path

from ..errors import LvfError
from . import tech
from .gds import read_cell

# (layer name, fill colour, frame colour, dither pattern index, transparent)
# dither patterns: 0 solid, 1 hollow, 2 dotted, 5 / 9 diagonal hatches (KLayout's built-in list)
_STYLE = [
    ("nwell", 0xd9f2d9, 0x5fa35f, 1, False),
    ("diff", 0x36b336, 0x1f7a1f, 0, False),
    ("tap", 0x1f7a1f, 0x145214, 0, False),
    ("poly", 0xe03c3c, 0xa01818, 0, False),
    ("licon", 0x202020, 0x202020, 0, False),
    ("li1", 0x6fa8dc, 0x2f5f8f, 9, False),
    ("mcon", 0x303060, 0x303060, 0, False),
    ("met1", 0x8e6cc4, 0x553399, 5, False),
    ("via", 0x402060, 0x402060, 0, False),
    ("met2", 0xe69138, 0xa35a0f, 2, False),
    ("via2", 0x603010, 0x603010, 0, False),
    ("met3", 0x3c78d8, 0x1c4587, 1, False),
]


def png(gds_path, cell, png_path, width=800) -> str:
    """Render `cell` of `gds_path` to `png_path` (width px; height from the cell's aspect ratio).

    Returns the PNG path. LvfError if the file or cell is missing or nothing was written.
    """
    import klayout.lay as lay

    gds_path, png_path = Path(gds_path), Path(png_path)
    if isinstance(width, bool) or not isinstance(width, int) or not 100 <= width <= 4000:
        raise LvfError(f"render: width must be a whole number of pixels in 100..4000, got {width!r}")
    ly, c = read_cell(gds_path, cell)
    bb = c.dbbox()
    if bb.empty() or bb.width() <= 0:
        raise LvfError(f"render: cell {cell} is empty")

    lv = lay.LayoutView()
    for k, v in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                 ("text-color", "#000000"), ("default-text-size", "0.3"), ("text-lazy-rendering", "false"),
                 ("bitmap-oversampling", "1"), ("no-stipple", "false")):
        lv.set_config(k, v)
    idx = lv.load_layout(str(gds_path), False)
    lv.cellview(idx).cell_name = cell
    lv.clear_layers()
    for name, fill, frame, dither, transp in _STYLE:
        ld = tech.LAYERS[name]
        node = lay.LayerPropertiesNode()
        node.source = f"{ld[0]}/{ld[1]}@{idx + 1}"
        node.name = name
        node.fill_color, node.frame_color = fill, frame
        node.dither_pattern = dither
        node.transparent = transp
        node.width = 1
        lv.insert_layer(lv.end_layers(), node)
    for name in ("met1", "met2"):          # pin labels
        ld = tech.PIN[name]
        node = lay.LayerPropertiesNode()
        node.source = f"{ld[0]}/{ld[1]}@{idx + 1}"
        node.name = name + ".pin"
        node.fill_color = node.frame_color = 0x000000
        node.dither_pattern = 1
        lv.insert_layer(lv.end_layers(), node)
    lv.max_hier()
    margin = 0.03 * max(bb.width(), bb.height())
    view = bb.enlarged(margin, margin)
    height = max(50, int(round(width * view.height() / view.width())))
    lv.zoom_box(view)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    lv.save_image_with_options(str(png_path), width, height, 0, 0, 0, view, False)
    if not png_path.is_file() or png_path.stat().st_size == 0:
        raise LvfError(f"render: no image written to {png_path}")
    return str(png_path)
