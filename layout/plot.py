"""Draws build/gds/delay_line.gds, folded into three stacked sections, to doc/plots/delay_line_layout.png."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "delay_line.gds"
PNG = ROOT / "doc" / "plots" / "delay_line_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
SECTIONS = 3
GAP = 3.0
WIDTH = 1800


def main():
    if not GDS.exists():
        raise FileNotFoundError(f"{GDS} is missing; run make gds")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("delay_line")
    if top is None:
        raise ValueError(f"{GDS} has no cell delay_line")

    # the row is about 30 times longer than high, so it is cut in three and stacked
    box = top.bbox()
    step = -(-box.width() // SECTIONS)
    pitch = box.height() + round(GAP / layout.dbu)
    folded = layout.create_cell("delay_line_folded")
    for i in range(SECTIONS):
        piece = db.Box(box.left + i * step, box.bottom, min(box.right, box.left + (i + 1) * step), box.top)
        clipped = layout.clip(top.cell_index(), piece)
        folded.insert(db.CellInstArray(clipped, db.Trans(-i * step, -i * pitch)))

    # port names on a layer of their own, large, with leaders to the left-edge ports
    names = layout.layer(200, 0)
    size = round(0.9 / layout.dbu)
    ports = []
    for number in ((68, 5), (69, 5), (70, 5)):
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                ports.append((shape.text_string, shape.text_pos.x, shape.text_pos.y))
    if not ports:
        raise ValueError(f"{GDS} has no port labels")
    left = sorted((p for p in ports if p[1] < box.left + step // 20), key=lambda p: p[2])
    margin = round(6.0 / layout.dbu)
    for i, (text, x, y) in enumerate(left):
        text_y = box.bottom + (i + 0.5) * box.height() // len(left)
        folded.shapes(names).insert(db.Text(text, db.Trans(box.left - margin, text_y), size, 0))
        leader = db.Path([db.Point(box.left - margin // 4, text_y), db.Point(x, y)], round(0.08 / layout.dbu))
        folded.shapes(names).insert(leader)
    for text, x, y in ports:
        if (text, x, y) in left:
            continue
        section = min((x - box.left) // step, SECTIONS - 1)
        where = db.Trans(x - section * step - round(0.6 / layout.dbu), box.top + round(0.4 / layout.dbu) - section * pitch)
        folded.shapes(names).insert(db.Text(text, where, size, 0))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("text-color", "#000000")
    view.set_config("text-lazy-rendering", "false")
    index = view.show_layout(layout, False)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    node = lay.LayerPropertiesNode()
    node.source = "200/0"
    node.name = "port names"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
    for name in ("68/5", "69/5", "70/5"):
        for item in view.each_layer():
            if item.source.startswith(name):
                item.visible = False
    view.select_cell(folded.cell_index(), index)
    view.max_hier()
    outline = folded.dbbox()
    extent = db.DBox(outline.left - 0.5, outline.bottom - 0.5, outline.right + 0.5, outline.top + 1.8)
    view.zoom_box(extent)
    height = round(WIDTH * extent.height() / extent.width())
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), WIDTH, height, 0, 1, 0, extent, False)
    print(f"{PNG.relative_to(ROOT)}: {WIDTH} x {height} px, {PNG.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    sys.exit(main())
