#!/usr/bin/env python3
# ============================================================================
# layout_png.py
# Picture of the drawn read core
# ============================================================================
"""Write doc/read_core_layout.png from build/layout/read_core.gds.

The picture shows the whole slice with its blocks named, and beside it the
two tiles and the latch cell enlarged. Run with a Python that has the
klayout module ($PYTHON_EXE), from the project root, after `make layout`.
"""

import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/read_core.gds"
PITCH = "layout/pitch.tcl"
PNG = "doc/read_core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")
NOTES = (500, 0)
METAL3 = (70, 20)
PIXELS = (900, 1150)

# Enlargement of the tiles and of the latch cell, and their left edges, in um
TILE_SCALE = 3.5
TILE_X = 52.0
LATCH_SCALE = 2.5
LATCH_X = 92.0


class Figure:
    """The slice, enlarged copies of its cells and notes in one new cell."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("figure")
        self.notes = layout.layer(*NOTES)

    def place(self, cell, scale, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(),
                                           db.DCplxTrans(scale, 0, False, x, y)))

    def text(self, words, x, y, size=2.4):
        label = db.DText(words, db.DTrans(db.DVector(float(x), float(y))))
        label.size = size
        self.cell.shapes(self.notes).insert(label)

    def bracket(self, x, bottom, top, reach=0.8):
        """A bracket opening to the left from x, over bottom to top."""
        points = [db.DPoint(x - reach, bottom), db.DPoint(x, bottom),
                  db.DPoint(x, top), db.DPoint(x - reach, top)]
        self.cell.shapes(self.notes).insert(db.DPath(points, 0.3))


def child_boxes(layout, parent):
    """Boxes of the instances of parent, in its own frame, by cell name."""
    boxes = []
    for instance in parent.each_inst():
        name = layout.cell(instance.cell_index).name
        boxes.append((name, instance.dbbox()))
    return boxes


def spanning(boxes, prefix):
    """The box around every instance whose cell name begins with prefix."""
    found = [box for name, box in boxes if name.startswith(prefix)]
    if not found:
        sys.exit(f"layout_png: no instance of {prefix} in the layout")
    total = found[0]
    for box in found[1:]:
        total = total + box
    return total


def label_positions(core):
    """Positions of the port labels of the top cell, by name."""
    places = {}
    for layer in core.layout().layer_indexes():
        for shape in core.shapes(layer).each():
            if shape.is_text():
                places[shape.text_string] = shape.dtext.trans.disp
    return places


def pitch():
    """Column and row pitch from the layout's own pitch file."""
    with open(PITCH) as source:
        text = source.read()
    values = {}
    for name in ("column_pitch", "row_pitch"):
        found = re.search(rf"^set\s+{name}\s+([0-9.]+)", text, re.M)
        if not found:
            sys.exit(f"layout_png: {name} is not set in {PITCH}")
        values[name] = float(found.group(1))
    return values["column_pitch"], values["row_pitch"]


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"layout_png: {GDS} is missing, run make layout first")
    if not os.path.isfile(LAYERS):
        sys.exit(f"layout_png: layer properties {LAYERS} are missing")

    layout = db.Layout()
    layout.read(GDS)
    core = layout.cell("read_core")
    sense = layout.cell("sense_amp")
    latch = layout.cell("sense_latch")
    storage = layout.cell("storage_tile")
    reference = layout.cell("reference_tile")
    if None in (core, sense, latch, storage, reference):
        sys.exit("layout_png: the layout lacks one of its named cells")
    figure = Figure(layout)

    # Whole slice and its blocks
    figure.place(core, 1.0, 0, 0)
    width, row_pitch = pitch()
    rows = sorted((box.bottom, name) for name, box in child_boxes(layout, core)
                  if name.endswith("_tile"))
    top = rows[-1][0] + row_pitch
    blocks = child_boxes(layout, sense)
    # the lower edge of the frame is the ground rail on metal3
    bottom = sense.dbbox_per_layer(layout.layer(*METAL3)).bottom

    x = width + 1.5
    figure.bracket(x, rows[2][0], top)
    figure.text("storage rows 0, 1", x + 1.2, (rows[2][0] + top) / 2 - 1.2, 3.0)
    figure.bracket(x, rows[0][0], rows[2][0])
    figure.text("reference rows", x + 1.2, row_pitch - 0.4, 3.0)
    figure.text("(AP below, P)", x + 1.2, row_pitch - 4.0, 2.4)
    figure.bracket(x + 25.0, bottom, 0)
    figure.text("sense", x + 26.2, bottom / 2 + 1.5, 3.0)
    figure.text("amplifier", x + 26.2, bottom / 2 - 2.5, 3.0)
    # The mirror stack is the tallest lvt PMOS, the equalizer's PMOS the others
    clamps = [(name, box) for name, box in blocks
              if name.startswith("sky130_fd_pr__nfet_01v8_") and "_lvt" not in name]
    lvt = sorted((box.height(), name, box) for name, box in blocks
                 if name.startswith("sky130_fd_pr__pfet_01v8_lvt"))
    if len(lvt) < 2:
        sys.exit("layout_png: the layout lacks the mirror stack or the equalizer")
    mirrors = lvt[-1][2]
    parts = [("clamps", spanning(clamps, "sky130_fd_pr__nfet_01v8")),
             ("input diodes", mirrors),
             ("equalizer", spanning([(name, box) for _, name, box in lvt[:-1]], "sky130")),
             ("equalizer", spanning(blocks, "sky130_fd_pr__nfet_01v8_lvt")),
             ("control rows", spanning(blocks, "sky130_fd_sc_hd__")),
             ("latch and output", spanning(blocks, "sense_latch"))]
    switches = [box for name, box in blocks if name.startswith("sky130_fd_pr__pfet_01v8_hvt")]
    for box in switches:
        parts.append(("read-mode switch", box))
    for name, box in parts:
        figure.bracket(x, box.bottom, box.top, 0.5)
        figure.text(name, x + 1.2, (box.bottom + box.top) / 2 - 0.9, 2.2)
    figure.text("and mirrors", x + 1.2, (mirrors.bottom + mirrors.top) / 2 - 4.4, 2.2)
    figure.text(f"slice {width:.1f} x {top - bottom:.1f} um", 0, bottom - 5.0, 2.6)

    # Enlarged tiles with their lines and devices named
    places = label_positions(core)
    tile_height = row_pitch * TILE_SCALE
    notes_x = TILE_X + width * TILE_SCALE + 1.5
    tiles = [("storage tile", storage, ["M2A, M2B on rl,", "off fingers on rlr"]),
             ("reference tile", reference, ["off fingers on rl,", "M2 and an off finger", "on rlr"])]
    for (name, cell, fingers), base in zip(tiles, [top - tile_height, top - 2 * tile_height - 14.0]):
        figure.place(cell, TILE_SCALE, TILE_X, base)
        figure.text(f"{name}, {width:.1f} x {row_pitch:.1f} um", TILE_X, base + tile_height + 4.5, 2.6)
        for line in ("rl", "rlr", "bl"):
            figure.text(line, TILE_X + places[line].x * TILE_SCALE - 1.0, base + tile_height + 0.8, 2.0)
        boxes = child_boxes(layout, cell)
        access = spanning(boxes, "sky130_fd_pr__nfet_g5v0d10v5")
        read = spanning(boxes, "sky130_fd_pr__nfet_01v8")
        figure.text("M1 (wl, sl, X)", notes_x, base + access.center().y * TILE_SCALE - 0.9, 2.0)
        for index, words in enumerate(fingers):
            figure.text(words, notes_x, base + read.center().y * TILE_SCALE + 1.6 - 3.0 * index, 2.0)

    # Enlarged latch cell
    latch_box = latch.dbbox()
    latch_base = bottom + 2.0 - latch_box.bottom * LATCH_SCALE
    figure.place(latch, LATCH_SCALE, LATCH_X, latch_base)
    figure.text("latch and output", LATCH_X, latch_base + 4.0, 2.6)
    figure.text("(cell sense_latch)", LATCH_X, latch_base + 1.0, 2.2)

    view = lay.LayoutView()
    index = view.show_layout(layout, True)
    view.select_cell(figure.cell.cell_index(), index)
    view.load_layer_props(LAYERS)
    notes = lay.LayerProperties()
    notes.source = f"{NOTES[0]}/{NOTES[1]}"
    notes.frame_color = 0xffffff
    notes.fill_color = 0xffffff
    view.insert_layer(view.end_layers(), notes)
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "0.2")
    view.zoom_box(db.DBox(-4, bottom - 8, LATCH_X + latch_box.width() * LATCH_SCALE + 4, top + 8))
    view.save_image(PNG, *PIXELS)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
