#!/usr/bin/env python3
# ============================================================================
# netlist_levels.py
# Writes the column, array and macro SPICE levels
# ============================================================================
"""Write the wire loads, column, array and macro levels into spice/.

The three levels are plain repetition of the leaf cells, so they are
generated here rather than typed. The wire loads follow the tile pitch of
layout/pitch.tcl. Run from the project root.
"""

import dataclasses
import math
import pathlib
import sys

ROWS = 16
REF_P = 16
REF_AP = 17
ALL_ROWS = 18
COLUMNS = 16

# ----------------------------------------------------------------------------
# Tile pitch
# ----------------------------------------------------------------------------
PITCH_FILE = pathlib.Path(__file__).resolve().parents[1] / "layout" / "pitch.tcl"
PITCH_NAMES = ("column_pitch", "row_pitch")


class PitchError(ValueError):
    pass


def read_pitch(path=PITCH_FILE):
    """Column and row pitch in um from the Tcl file of the tile scripts.

    Only plain `set NAME NUMBER` commands are read, so a value that Tcl
    would compute fails here rather than being guessed.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PitchError(f"{path}: cannot read the tile pitch ({error.strerror})") from error

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        for command in line.split(";"):
            words = command.split()
            if not words or words[0].startswith("#"):
                break
            if words[0] != "set" or len(words) < 2 or words[1] not in PITCH_NAMES:
                continue
            name = words[1]
            if len(words) != 3:
                raise PitchError(f"{path}:{number}: {name} needs exactly one plain number")
            try:
                value = float(words[2])
            except ValueError:
                raise PitchError(f"{path}:{number}: {name} is {words[2]!r}, not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise PitchError(f"{path}:{number}: {name} must be a positive length in um")
            if name in values:
                raise PitchError(f"{path}:{number}: {name} is set twice")
            values[name] = value

    missing = [name for name in PITCH_NAMES if name not in values]
    if missing:
        raise PitchError(f"{path}: no {' or '.join(missing)}")
    return values["column_pitch"], values["row_pitch"]


# ----------------------------------------------------------------------------
# Estimated wire loads
# ----------------------------------------------------------------------------
# Sheet resistance (Ohm/sq) and the kit's Magic extraction rules: area
# (aF/um^2) and fringe (aF/um per edge) to substrate, and sidewall coupling
# of cap / (spacing + offset) aF/um to a neighbour on the same layer.
LAYERS = {
    "met1": {"sheet": 0.125, "area": 25.78, "fringe": 40.57, "side": 44.0, "offset": 0.25},
    "met2": {"sheet": 0.125, "area": 17.50, "fringe": 37.76, "side": 50.0, "offset": 0.30},
    "met3": {"sheet": 0.047, "area": 12.37, "fringe": 40.99, "side": 74.0, "offset": 0.40},
}

# Overlap of crossing lines, aF/um^2
OVERLAP = {
    frozenset(("met1", "met2")): 133.86,
    frozenset(("met2", "met3")): 86.19,
    frozenset(("met1", "met3")): 34.54,
}

# Crossing lines, as layer and width: each column segment crosses one wl and
# one rsl, and each row segment crosses bl, sl, rl and rlr of one column.
CROSSING_ROW = [("met1", 0.3), ("met3", 1.0)]
CROSSING_COLUMN = [("met2", 0.5), ("met2", 0.5), ("met2", 0.3), ("met2", 0.3)]


@dataclasses.dataclass
class Line:
    name: str
    layer: str
    width: float
    spacing: float
    along: str
    crossings: list
    label: str

    def length(self, column_pitch, row_pitch):
        return row_pitch if self.along == "column" else column_pitch

    def resistance(self, column_pitch, row_pitch):
        return LAYERS[self.layer]["sheet"] * self.length(column_pitch, row_pitch) / self.width

    def capacitance(self, column_pitch, row_pitch):
        """Capacitance of one segment in fF."""
        layer = LAYERS[self.layer]
        per_um = (layer["area"] * self.width + 2 * layer["fringe"]
                  + 2 * layer["side"] / (self.spacing + layer["offset"]))
        crossed = sum(OVERLAP[frozenset((self.layer, other))] * self.width * width
                      for other, width in self.crossings)
        return (per_um * self.length(column_pitch, row_pitch) + crossed) / 1000


# Neighbour spacing on the same layer is 1 um in the tiles, and 5 um for
# rsl, whose next met3 line is the next row's rsl.
LINES = [
    Line("bl", "met2", 0.5, 1.0, "column", CROSSING_ROW, "bl, sl"),
    Line("rl", "met2", 0.3, 1.0, "column", CROSSING_ROW, "rl, rlr"),
    Line("wl", "met1", 0.3, 1.0, "row", CROSSING_COLUMN, "wl"),
    Line("rsl", "met3", 1.0, 5.0, "row", CROSSING_COLUMN, "rsl, storage"),
    Line("rslref", "met3", 0.5, 5.0, "row", CROSSING_COLUMN, "rsl, reference"),
    Line("vb", "met3", 2.0, 1.0, "row", [], "V_b"),
    Line("wlr", "met2", 1.0, 1.0, "column", [], "wlr"),
]

# The write driver sits below the slice of the drawn core, whose extraction
# holds capacitance only. Its bl and sl reach the core's top edge through
# four rows and a sense amplifier of about eight row pitches.
SLICE_PITCHES = 12


def wire_loads(column_pitch, row_pitch):
    out = [f"* Tile pitch {column_pitch:g} um across a row and {row_pitch:g} um along a column,",
           "* from layout/pitch.tcl. bl, sl, rl, rlr and wlr run along a column and",
           "* their segment is one row pitch. wl, rsl and V_b run along a row and their",
           "* segment is one column pitch. The reference rows' rsl is half as wide as",
           "* a storage row's, for half the conductance. V_b runs along the write",
           "* drivers below the array and wlr along the row drivers on its left.",
           "* Capacitance counts area and fringe to substrate, both neighbours on the",
           "* same layer and the overlap of the crossing lines (kit's Magic rules).",
           "*",
           "* Line            Layer  Width  Spacing  Segment  R/segment  C/segment",
           "*                        um     um       um       Ohm        fF"]
    for line in LINES:
        out.append(f"* {line.label:<16}{line.layer:<7}{line.width:<7.2f}{line.spacing:<9.1f}"
                   f"{line.length(column_pitch, row_pitch):<9.1f}"
                   f"{line.resistance(column_pitch, row_pitch):<11.3f}"
                   f"{line.capacitance(column_pitch, row_pitch):.3f}")
    out.append("")
    out.append(f".param column_pitch = {column_pitch:g}")
    out.append(f".param row_pitch    = {row_pitch:g}")
    for line in LINES:
        resistance = f"r_{line.name}_seg"
        capacitance = f"c_{line.name}_seg"
        out.append(f".param {resistance:<12} = {line.resistance(column_pitch, row_pitch):.4g}")
        out.append(f".param {capacitance:<12} = {line.capacitance(column_pitch, row_pitch):.4g}f")
    return "\n".join(out) + "\n"


BANNER = """\
* ============================================================================
* {name}
* {what}
* ============================================================================
* Generated by spice/netlist_levels.py from the project root. Do not edit.
"""


def ports(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def wrap(words, indent="+ ", width=78):
    lines, line = [], ""
    for word in words.split():
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def state_params():
    rows = " ".join(f"s{row}=0" for row in range(ROWS))
    return f"rp=2.5k rap=5k rp_ref=2.5k {rows} sp=0 sap=1"


def pass_params():
    rows = " ".join(f"s{row}={{s{row}}}" for row in range(ROWS))
    return f"rp={{rp}} rap={{rap}} rp_ref={{rp_ref}} {rows} sp={{sp}} sap={{sap}}"


# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------
# M2 fingers of the storage cell (W 3, L 1.5), gate and source grounded,
# with the diffusion areas and perimeters of the kit's xschem symbol
LOAD_FINGERS = ("sky130_fd_pr__nfet_01v8 l=1.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 "
                "ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m={count}")

def column():
    header = (f".subckt column {ports('wla', ALL_ROWS)} {ports('wlb', ALL_ROWS)} "
              f"{ports('rsla', ALL_ROWS)} {ports('rslb', ALL_ROWS)} "
              f"vba vbb wr din rd se dout vdd vss {state_params()}")
    out = [BANNER.format(name="column.spice",
                         what="One column: cells, junctions, driver, read core"),
           wrap(header), ""]

    out.append("* write driver below the slice, V_b along the write drivers")
    out.append(f"* bl and sl cross the slice to the core's top edge, {SLICE_PITCHES} row pitches of line")
    out.append("xwrite wr din rd vbb bld sld vdd vss write_driver")
    out.append("rvb vba vbb {r_vb_seg}")
    out.append("cvb vbb vss {c_vb_seg}")
    out.append(f"rbld bld bl1 {{{SLICE_PITCHES} * r_bl_seg}}")
    out.append(f"rsld sld sl1 {{{SLICE_PITCHES} * r_bl_seg}}")
    out.append("")

    # bl, sl, rl and rlr of the slice are in the drawn core, whose last port
    # is bl at its top edge.
    out.append("* read core: the slice of reference rows, rows 0 and 1 and sense amplifier")
    out.append(wrap("xcore rl1 rlr1 x0 x1 x16 x17 sl1 wlm0 wlm1 wlm16 wlm17 "
                    "rslm0 rslm1 rslm16 rslm17 rd se dout vdd vss bl1 read_core"))
    out.append("xjunction0 bl1 x0 mtj rp={rp} rap={rap} state0={s0}")
    out.append("xjunction1 bl1 x1 mtj rp={rp} rap={rap} state0={s1}")
    out.append("xjunction16 bl1 x16 mtj rp={rp_ref} rap={rap} state0={sp}")
    out.append("xjunction17 bl1 x17 mtj rp={rp} rap={rap} state0={sap}")
    out.append("")

    out.append("* storage rows above the core")
    for row in range(2, ROWS):
        below = row - 1
        out.append(f"rbl{row} bl{below} bl{row} {{r_bl_seg}}")
        out.append(f"rsl{row} sl{below} sl{row} {{r_bl_seg}}")
        out.append(f"rrl{row} rl{below} rl{row} {{r_rl_seg}}")
        out.append(f"rrlr{row} rlr{below} rlr{row} {{r_rl_seg}}")
        out.append(f"cbl{row} bl{row} vss {{c_bl_seg}}")
        out.append(f"csl{row} sl{row} vss {{c_bl_seg}}")
        out.append(f"crl{row} rl{row} vss {{c_rl_seg}}")
        out.append(f"crlr{row} rlr{row} vss {{c_rl_seg}}")
        out.append(f"xcell{row} x{row} sl{row} wlm{row} rl{row} rslm{row} vss storage_cell")
        out.append(f"xjunction{row} bl{row} x{row} mtj rp={{rp}} rap={{rap}} state0={{s{row}}}")
    out.append("")

    # The load fingers are off and equal, and the line between rows is a few
    # ohms, so they are one instance in the middle of the column.
    middle = (2 + ROWS - 1) // 2
    fingers = 2 * (ROWS - 2)
    out.append("* rlr runs beside rl, and each storage row adds two off M2 fingers to it,")
    out.append("* so the two sense inputs carry the same drains and line. The fingers of")
    out.append("* rows 2 to 15 are off and equal, so they are one instance with m.")
    out.append(wrap(f"xload rlr{middle} vss vss vss {LOAD_FINGERS.format(count=fingers)}"))
    out.append("")

    out.append("* row lines across this column, tapped at the middle")
    for row in range(ALL_ROWS):
        strap = "rslref" if row >= REF_P else "rsl"
        out.append(f"rwla{row} wla{row} wlm{row} {{r_wl_seg / 2}}")
        out.append(f"rwlb{row} wlm{row} wlb{row} {{r_wl_seg / 2}}")
        out.append(f"cwl{row} wlm{row} vss {{c_wl_seg}}")
        out.append(f"rrsla{row} rsla{row} rslm{row} {{r_{strap}_seg / 2}}")
        out.append(f"rrslb{row} rslm{row} rslb{row} {{r_{strap}_seg / 2}}")
        out.append(f"crsl{row} rslm{row} vss {{c_{strap}_seg}}")
    out.append(".ends column")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
def array():
    header = (f".subckt array en {ports('wl_on', ALL_ROWS)} {ports('rsl_on', ALL_ROWS)} "
              f"rd wr se {ports('wdata', COLUMNS)} {ports('dout', COLUMNS)} "
              f"wlr vb vdd vddh vss {state_params()}")
    out = [BANNER.format(name="array.spice",
                         what="18 rows by 16 columns with row drivers"),
           wrap(header), ""]

    out.append("* row enables and the write enable, gated by the power-good")
    for row in range(ALL_ROWS):
        out.append(f"xenable{row} wl_on{row} en wl_on_en{row} vdd vss enable_gate")
    out.append("xenable_wr wr en wr_en vdd vss enable_gate")
    out.append("")

    out.append("* row drivers on a wlr line along the left edge")
    for row in range(ALL_ROWS):
        driver = "wordline_driver_ref" if row >= REF_P else "wordline_driver"
        tap = "wlr" if row == 0 else f"wlr{row}"
        if row > 0:
            previous = "wlr" if row == 1 else f"wlr{row - 1}"
            out.append(f"rwlr{row} {previous} {tap} {{r_wlr_seg}}")
            out.append(f"cwlr{row} {tap} vss {{c_wlr_seg}}")
        out.append(f"xrow{row} wl_on_en{row} rsl_on{row} rd {tap} wl{row}_0 rsl{row}_0 "
                   f"vdd vddh vss {driver}")
    out.append("")

    out.append("* word lines held low on VDDH while VDD is down")
    out.append(wrap("xhold vdd vddh vss " + " ".join(f"wl{row}_0" for row in range(ALL_ROWS))
                    + " power_hold"))
    out.append("")

    out.append("* columns, each passing the row lines and V_b on")
    for col in range(COLUMNS):
        wla = " ".join(f"wl{row}_{col}" for row in range(ALL_ROWS))
        wlb = " ".join(f"wl{row}_{col + 1}" for row in range(ALL_ROWS))
        rsla = " ".join(f"rsl{row}_{col}" for row in range(ALL_ROWS))
        rslb = " ".join(f"rsl{row}_{col + 1}" for row in range(ALL_ROWS))
        vba = "vb" if col == 0 else f"vb_{col}"
        line = (f"xcolumn{col} {wla} {wlb} {rsla} {rslb} {vba} vb_{col + 1} "
                f"wr_en wdata{col} rd se dout{col} vdd vss column {pass_params()}")
        out.append(wrap(line))
    out.append(".ends array")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------
def jewra():
    header = (f".subckt jewra vdd vddh vss vb ird en {ports('wl_on', ALL_ROWS)} "
              f"{ports('rsl_on', ALL_ROWS)} rd wr se {ports('wdata', COLUMNS)} "
              f"{ports('dout', COLUMNS)} {state_params()}")
    out = [BANNER.format(name="jewra.spice",
                         what="JEWRA analog macro: array and read bias"),
           wrap(header), ""]
    out.append("xbias ird rd wlr vdd vddh vss read_bias")
    line = (f"xarray en {ports('wl_on', ALL_ROWS)} {ports('rsl_on', ALL_ROWS)} rd wr se "
            f"{ports('wdata', COLUMNS)} {ports('dout', COLUMNS)} wlr vb vdd vddh vss "
            f"array {pass_params()}")
    out.append(wrap(line))
    out.append(".ends jewra")
    return "\n".join(out) + "\n"


def main(folder=pathlib.Path("spice"), pitch_file=PITCH_FILE):
    folder = pathlib.Path(folder)
    try:
        column_pitch, row_pitch = read_pitch(pitch_file)
    except PitchError as error:
        sys.exit(f"netlist_levels.py: {error}")
    (folder / "wire_loads.spice").write_text(
        BANNER.format(name="wire_loads.spice", what="Estimated wire loads from the tile pitch")
        + "\n" + wire_loads(column_pitch, row_pitch))
    (folder / "column.spice").write_text(column())
    (folder / "array.spice").write_text(array())
    (folder / "jewra.spice").write_text(jewra())


if __name__ == "__main__":
    main(*sys.argv[1:2])
