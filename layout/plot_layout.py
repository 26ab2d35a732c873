"""PNG of the drawn power stage: the whole row of pa_power, and five columns around the first
replica column magnified below it, with the kind of each column (D dummy, P power, R replica).

    $PYTHON_EXE layout/plot_layout.py build/layout/pa_power.gds doc/plots/pa_power_layout.png \
        --run "make layout-plot"

Needs KLayout's Python module ($PYTHON_EXE has it). The row's order and pitch are read from the
comment that layout/pa_power.tcl writes into pa_power_straps.spice beside the GDS.
"""
import argparse
import os
import re

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour, fill (KLayout dither pattern: 0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ("Activ", 1, 0, 0x00cc66, 0),
    ("ThickGateOx", 44, 0, 0x999999, 1),
    ("GatPoly", 5, 0, 0xd00000, 0),
    ("Metal1", 8, 0, 0x3050ff, 5),
    ("Metal2", 10, 0, 0xb0b000, 5),
    ("Metal3", 30, 0, 0xff8000, 9),
    ("Metal4", 50, 0, 0x8000c0, 1),
    ("TopMetal1", 126, 0, 0x804000, 1),
    ("TopMetal2", 134, 0, 0x000000, 1),
]
TEXT = (1000, 0)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--run", default="make layout-plot", help="the command named in the figure")
    ap.add_argument("--width", type=int, default=1200)
    a = ap.parse_args()

    straps = os.path.join(os.path.dirname(a.gds), "pa_power_straps.spice")
    m = re.search(r"row: (\d+) columns \((\w+)\), pitch ([\d.]+) um", open(straps).read())
    kinds, pitch = m.group(2), float(m.group(3))

    ly = db.Layout()
    ly.read(a.gds)
    core = ly.cell("pa_power")
    bb = core.dbbox()
    plot = ly.create_cell("plot")
    plot.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))

    # five columns centred on the first replica column, magnified under the row
    r = kinds.find("R")
    lo, hi = max(r - 2, 0), min(r + 3, len(kinds))
    win = db.DBox(lo * pitch, bb.bottom, hi * pitch, bb.top)
    mag = bb.width() / win.width()
    clip = ly.clip(core.cell_index(), win.to_itype(ly.dbu))
    y0 = bb.bottom - 14 - win.height() * mag
    plot.insert(db.DCellInstArray(clip, db.DCplxTrans(mag, 0, False, -win.left * mag, y0 - win.bottom * mag)))

    t = plot.shapes(ly.layer(*TEXT))
    size = bb.height() * 0.11
    t.insert(db.DText("pa_power, layout (drawn): the row of %d columns, %.1f x %.1f um" % (
        len(kinds), bb.width(), bb.height()), db.DTrans(db.DVector(0, bb.top + 3)), size, 0))
    for i, k in enumerate(kinds):
        t.insert(db.DText(k, db.DTrans(db.DVector((i + 0.4) * pitch, bb.bottom - 6)), size, 0))
    t.insert(db.DText("columns %d to %d (%s) magnified %.1fx: M3 units below, M4 units above, straps over them" % (
        lo + 1, hi, kinds[lo:hi], mag), db.DTrans(db.DVector(0, bb.bottom - 11)), size, 0))
    t.insert(db.DText("made by: %s" % a.run, db.DTrans(db.DVector(0, y0 - 5)), size, 0))

    lv = lay.LayoutView()
    for k, v in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-font", "0"),
                 ("apply-text-trans", "true"), ("text-visible", "true"), ("text-color", "#000000"),
                 ("cell-box-visible", "false")):
        lv.set_config(k, v)
    idx = lv.show_layout(ly, False)
    lv.active_cellview().cell = plot
    for name, layer, dt, colour, dither in LAYERS + [("text", TEXT[0], TEXT[1], 0x000000, 1)]:
        p = lay.LayerPropertiesNode()
        p.source = "%d/%d@%d" % (layer, dt, idx + 1)
        p.name = name
        p.fill_color = colour
        p.frame_color = colour
        p.dither_pattern = dither
        p.width = 1
        lv.insert_layer(lv.end_layers(), p)
    lv.max_hier()
    box = plot.dbbox().enlarged(4, 4)
    box = db.DBox(box.left, box.bottom, box.right, box.top + size)
    lv.zoom_box(box)
    height = int(a.width * box.height() / box.width())
    lv.save_image(a.png, a.width, height)
    print("wrote %s (%d bytes)" % (a.png, os.path.getsize(a.png)))


if __name__ == "__main__":
    main()
