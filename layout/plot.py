"""Render the drawn core to a PNG for the documents: python3 layout/plot.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# block names, one per row cell of layout/core.py
CAPTIONS = {
    "input": ["comparator input pair, tail,", "first-stage hold"],
    "load": ["comparator loads"],
    "source": ["charge-current source,", "sink mirror"],
    "pull": ["second stage: pull-up, sink,", "clamp, lockout, load switch"],
    "match": ["charge device, replica, S1,", "cascode, mirror, lead copy"],
    "passive": ["Miller capacitor (left),", "zero resistor (right)"],
}
NOTE = (250, 0)       # a layer the kit leaves unused
LETTER = 2.0          # um, height of a text line
SCALE_BAR = 10.0      # um


def lettering(text, x, y):
    """Text as polygons, so that it scales with the picture whatever font the viewer has."""
    generator = db.TextGenerator.default_generator()
    glyphs = generator.text(text, 0.001, LETTER / generator.dheight())
    return glyphs.moved(round(x * 1000), round(y * 1000))


def main():
    gds, out = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    if not os.path.exists(gds):
        sys.exit(f"plot: {gds} not found, run make layout first")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    core = top.dbbox()
    rows = {instance.cell.name.removeprefix("row_"): instance.dbbox()
            for instance in top.each_inst() if instance.cell.name.startswith("row_")}
    if set(rows) != set(CAPTIONS):
        sys.exit(f"plot: rows {', '.join(sorted(rows))} against captions for {', '.join(sorted(CAPTIONS))}")

    # captions beside the rows, and a scale bar above them
    notes = db.Region()
    left = core.right + 2.0
    for name, extent in rows.items():
        lines = CAPTIONS[name]
        first = extent.center().y + (len(lines) - 2) * LETTER * 0.6 + LETTER * 0.1
        for n, line in enumerate(lines):
            notes += lettering(line, left, first - n * LETTER * 1.2)
    bar = core.top - 1.5
    notes += db.Region(db.DBox(left, bar, left + SCALE_BAR, bar + 0.5).to_itype(0.001))
    notes += db.Region(db.DBox(left, bar - 0.5, left + 0.2, bar + 1.0).to_itype(0.001))
    notes += db.Region(db.DBox(left + SCALE_BAR - 0.2, bar - 0.5, left + SCALE_BAR, bar + 1.0).to_itype(0.001))
    notes += lettering(f"{SCALE_BAR:g} um", left + SCALE_BAR + 1.5, bar - 0.4)
    top.shapes(layout.layer(*NOTE)).insert(notes.transformed(db.ICplxTrans(0.001 / layout.dbu)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    ink = lay.LayerPropertiesNode()
    ink.source = f"{NOTE[0]}/{NOTE[1]}@1"
    ink.fill_color = ink.frame_color = 0x000000
    ink.dither_pattern = 0
    view.insert_layer(view.end_layers(), ink)
    view.max_hier()
    frame = core + notes.bbox().to_dtype(0.001)
    frame = frame.enlarged(1.0, 1.0)
    view.zoom_box(frame)
    view.save_image(out, width, int(width * frame.height() / frame.width()))


if __name__ == "__main__":
    main()
