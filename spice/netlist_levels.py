#!/usr/bin/env python3
# ============================================================================
# netlist_levels.py
# Writes the column, array and macro SPICE levels
# ============================================================================
"""Write the wire loads, column, array and macro levels into spice/.

The three levels are plain repetition of the leaf cells, so they are
generated here rather than typed. The wire loads follow the tile pitch of
layout/pitch.tcl and the capacitance-only extraction of the storage tiles
that layout/tile_loads.tcl writes under build/layout/tile_loads. Run from
the project root after that extraction (make levels).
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
CORE_ROWS = (0, 1, REF_P, REF_AP)

# ----------------------------------------------------------------------------
# Tile pitch
# ----------------------------------------------------------------------------
ROOT = pathlib.Path(__file__).resolve().parents[1]
PITCH_FILE = ROOT / "layout" / "pitch.tcl"
TILE_FOLDER = ROOT / "build" / "layout" / "tile_loads"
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
# Extracted tile loads
# ----------------------------------------------------------------------------
# Nets labelled in the tile array: every line crosses the array once, and
# X is the cell node of the centre tile alone.
TILE_NETS = ("rl", "rlr", "bl", "sl", "wl", "rsl", "x")
TILE_ONLY = ("x",)

# SPICE scale suffixes, to fF
SCALE = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}

# rl and rlr take one value when they extract this close
SENSE_PAIR_TOLERANCE = 0.02


class ExtractionError(ValueError):
    pass


def capacitance_value(word):
    """A SPICE capacitance such as 0.25856f, in fF, or None."""
    body = word.lower()
    suffix = body[-1] if body and body[-1].isalpha() else ""
    try:
        value = float(body[:len(body) - len(suffix)])
    except ValueError:
        return None
    if suffix not in SCALE or not math.isfinite(value) or value < 0:
        return None
    return value * SCALE[suffix]


def read_capacitance(path, nets=TILE_NETS):
    """Capacitance in fF of each named net to ground and to every other net.

    Reads the capacitors of a capacitance-only ext2spice netlist and sums,
    for each net, every capacitor that has the net at one end.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read the extraction ({error.strerror})") from error

    totals = dict.fromkeys(nets, 0.0)
    capacitors = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise ExtractionError(f"{path}:{number}: a capacitor needs two nodes and one value")
        value = capacitance_value(words[3])
        if value is None:
            raise ExtractionError(f"{path}:{number}: {words[3]!r} is not a capacitance")
        capacitors += 1
        if words[1] == words[2]:
            continue
        for node in words[1:3]:
            if node in totals:
                totals[node] += value

    if not capacitors:
        raise ExtractionError(f"{path}: no capacitor, so not a capacitance extraction")
    missing = [net for net, total in totals.items() if total <= 0]
    if missing:
        raise ExtractionError(f"{path}: no capacitance on {', '.join(missing)}")
    return totals


def read_tile_array(path):
    """Tiles crossed by each line of the array, and the slice length in um."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read the tile array ({error.strerror})") from error

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = (word.strip() for word in line.partition("="))
        if not equals or name not in ("tiles", "slice_length") or name in values:
            raise ExtractionError(f"{path}:{number}: unexpected line {line.strip()!r}")
        try:
            values[name] = float(value)
        except ValueError:
            raise ExtractionError(f"{path}:{number}: {name} is {value!r}, not a number") from None

    missing = [name for name in ("tiles", "slice_length") if name not in values]
    if missing:
        raise ExtractionError(f"{path}: no {' or '.join(missing)}")
    tiles, slice_length = values["tiles"], values["slice_length"]
    if not math.isfinite(tiles) or tiles != int(tiles) or tiles < 3 or tiles % 2 == 0:
        raise ExtractionError(f"{path}: tiles must be an odd count of 3 or more, not {tiles:g}")
    if not math.isfinite(slice_length) or slice_length <= 0:
        raise ExtractionError(f"{path}: slice_length must be a positive length in um")
    return int(tiles), slice_length


def per_tile(totals, tiles):
    """Capacitance per tile in fF: a line's share of the tiles it crosses."""
    return {net: total if net in TILE_ONLY else total / tiles for net, total in totals.items()}


def balance_sense_lines(loads):
    """rl and rlr at their mean when they lie within SENSE_PAIR_TOLERANCE."""
    loads = dict(loads)
    mean = (loads["rl"] + loads["rlr"]) / 2
    if abs(loads["rl"] - loads["rlr"]) <= SENSE_PAIR_TOLERANCE * mean:
        loads["rl"] = loads["rlr"] = mean
    return loads


# ----------------------------------------------------------------------------
# Wire loads
# ----------------------------------------------------------------------------
# Typical sheet resistance in Ohm/sq: rm2 to rm5 of the kit's ngspice
# resistor and capacitor parameters at the typical corner. The kit's Magic
# technology (extract style ngspice) gives the same figures in mOhm/sq, with
# metal5 rounded to 29.
SHEET = {"met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.0285}


@dataclasses.dataclass
class DrawnLine:
    name: str
    layer: str
    width: float
    along: str
    label: str
    lines: int = 1
    net: str = None

    def length(self, column_pitch, row_pitch):
        return row_pitch if self.along == "column" else column_pitch

    def resistance(self, length):
        return SHEET[self.layer] * length / (self.lines * self.width)


# As drawn in the storage and reference tiles. sl is two lines in parallel,
# and the reference rows' rsl lies only in the read core.
DRAWN = [
    DrawnLine("bl", "met5", 1.6, "column", "bl", net="bl"),
    DrawnLine("sl", "met4", 0.8, "column", "sl", lines=2, net="sl"),
    DrawnLine("rl", "met2", 0.3, "column", "rl", net="rl"),
    DrawnLine("rlr", "met2", 0.3, "column", "rlr", net="rlr"),
    DrawnLine("wl", "met3", 1.1, "row", "wl", net="wl"),
    DrawnLine("rsl", "met3", 1.0, "row", "rsl, storage", net="rsl"),
    DrawnLine("rslref", "met3", 0.5, "row", "rsl, reference"),
]

# Not drawn yet, so estimated from the kit's Magic extraction rules: area
# (aF/um^2) and fringe (aF/um per edge) to substrate, and sidewall coupling
# of side / (spacing + offset) aF/um to a neighbour on each side.
ESTIMATE = {
    "met2": {"area": 17.50, "fringe": 37.76, "side": 50.0, "offset": 0.30},
    "met3": {"area": 12.37, "fringe": 40.99, "side": 74.0, "offset": 0.40},
}


@dataclasses.dataclass
class EstimatedLine:
    name: str
    layer: str
    width: float
    spacing: float
    along: str
    label: str

    def length(self, column_pitch, row_pitch):
        return row_pitch if self.along == "column" else column_pitch

    def resistance(self, column_pitch, row_pitch):
        return SHEET[self.layer] * self.length(column_pitch, row_pitch) / self.width

    def capacitance(self, column_pitch, row_pitch):
        """Capacitance of one segment in fF."""
        rule = ESTIMATE[self.layer]
        per_um = (rule["area"] * self.width + 2 * rule["fringe"]
                  + 2 * rule["side"] / (self.spacing + rule["offset"]))
        return per_um * self.length(column_pitch, row_pitch) / 1000


ESTIMATED = [
    EstimatedLine("vb", "met3", 2.0, 1.0, "row", "V_b"),
    EstimatedLine("wlr", "met2", 1.0, 1.0, "column", "wlr"),
]

# Lines that cross the whole slice
SLICE_LINES = ("bl", "sl")


def drawn(name):
    return next(line for line in DRAWN if line.name == name)


def wire_loads(column_pitch, row_pitch, totals, tiles, slice_length):
    extracted = per_tile(totals, tiles)
    loads = balance_sense_lines(extracted)
    out = [f"* Tile pitch {column_pitch:g} um across a row and {row_pitch:g} um along a column,",
           "* from layout/pitch.tcl. bl, sl, rl and rlr run along a column and their",
           "* segment is one row pitch. wl and rsl run along a row and their segment",
           "* is one column pitch.",
           "*",
           "* Resistance follows each line's layer and width as drawn in the tiles, at",
           "* the kit's typical sheet resistance. Capacitance comes from the",
           f"* capacitance-only Magic extraction of {tiles} by {tiles} storage tiles",
           "* (layout/tile_loads.tcl): each net's capacitance to ground and to every",
           f"* other net, shared among the {tiles} tiles that the line crosses. X is the",
           "* cell node of the centre tile alone, added to each schematic storage row.",
           "* The reference rows' rsl is half as wide as a storage row's, for half the",
           "* conductance, and lies only in the read core, whose extraction holds its",
           "* capacitance.",
           "*",
           "* Line            Layer  Width     Segment  R/segment  C/segment",
           "*                        um        um       Ohm        fF"]
    for line in DRAWN:
        width = f"{line.width:.2f}" if line.lines == 1 else f"{line.lines} x {line.width:.2f}"
        length = line.length(column_pitch, row_pitch)
        capacitance = f"{loads[line.net]:.3f}" if line.net else "-"
        out.append(f"* {line.label:<16}{line.layer:<7}{width:<10}{length:<9.1f}"
                   f"{line.resistance(length):<11.4f}{capacitance}")
    out.append(f"* {'X':<16}{'met4':<7}{'pad':<10}{'-':<9}{'-':<11}{loads['x']:.3f}")
    out.append("*")
    spread = abs(extracted["rl"] - extracted["rlr"]) / ((extracted["rl"] + extracted["rlr"]) / 2)
    verdict = ("so both take their mean" if loads["rl"] == loads["rlr"]
               else f"more than {SENSE_PAIR_TOLERANCE * 100:g} %, so each keeps its own")
    out.append(f"* rl and rlr extract to {extracted['rl']:.3f} and {extracted['rlr']:.3f} fF a tile, "
               f"{spread * 100:.1f} % apart,")
    out.append(f"* {verdict}.")
    out.append("*")
    out.append(f"* bl and sl run {slice_length:.2f} um through the read core, from the sense")
    out.append("* amplifier's bottom edge, where the write driver joins, to the top of")
    out.append("* row 1.")
    out.append("*")
    out.append("* V_b along the write drivers and wlr along the row drivers are not drawn")
    out.append("* yet. Their capacitance is estimated from the kit's Magic rules (area and")
    out.append("* fringe to substrate, a neighbour on each side on the same layer).")
    out.append("*")
    out.append("* Line            Layer  Width  Spacing  Segment  R/segment  C/segment")
    out.append("*                        um     um       um       Ohm        fF")
    for line in ESTIMATED:
        out.append(f"* {line.label:<16}{line.layer:<7}{line.width:<7.2f}{line.spacing:<9.1f}"
                   f"{line.length(column_pitch, row_pitch):<9.1f}"
                   f"{line.resistance(column_pitch, row_pitch):<11.4f}"
                   f"{line.capacitance(column_pitch, row_pitch):.3f}")
    out.append("")

    out.append(f".param column_pitch = {column_pitch:g}")
    out.append(f".param row_pitch    = {row_pitch:g}")
    for line in DRAWN:
        length = line.length(column_pitch, row_pitch)
        out.append(f".param {'r_' + line.name + '_seg':<12} = {line.resistance(length):.4g}")
        if line.net:
            out.append(f".param {'c_' + line.name + '_seg':<12} = {loads[line.net]:.4g}f")
    out.append(f".param {'c_x_tile':<12} = {loads['x']:.4g}f")
    for name in SLICE_LINES:
        out.append(f".param {'r_' + name + '_slice':<12} = {drawn(name).resistance(slice_length):.4g}")
    for line in ESTIMATED:
        out.append(f".param {'r_' + line.name + '_seg':<12} = "
                   f"{line.resistance(column_pitch, row_pitch):.4g}")
        out.append(f".param {'c_' + line.name + '_seg':<12} = "
                   f"{line.capacitance(column_pitch, row_pitch):.4g}f")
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

    # The core's extraction holds capacitance only, so the write driver
    # reaches its bl and sl nets through the lines' resistance over the
    # whole slice. The core's last port is bl at its top edge.
    out.append("* write driver below the slice, V_b along the write drivers")
    out.append("xwrite wr din rd vbb bld sld vdd vss write_driver")
    out.append("rvb vba vbb {r_vb_seg}")
    out.append("cvb vbb vss {c_vb_seg}")
    out.append("rbld bld bl1 {r_bl_slice}")
    out.append("rsld sld sl1 {r_sl_slice}")
    out.append("")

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
        out.append(f"rsl{row} sl{below} sl{row} {{r_sl_seg}}")
        out.append(f"rrl{row} rl{below} rl{row} {{r_rl_seg}}")
        out.append(f"rrlr{row} rlr{below} rlr{row} {{r_rlr_seg}}")
        out.append(f"cbl{row} bl{row} vss {{c_bl_seg}}")
        out.append(f"csl{row} sl{row} vss {{c_sl_seg}}")
        out.append(f"crl{row} rl{row} vss {{c_rl_seg}}")
        out.append(f"crlr{row} rlr{row} vss {{c_rlr_seg}}")
        out.append(f"xcell{row} x{row} sl{row} wlm{row} rl{row} rslm{row} vss storage_cell")
        out.append(f"cx{row} x{row} vss {{c_x_tile}}")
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

    # The rows of the slice are drawn in the core, whose extraction holds
    # their row lines' capacitance. Their tap capacitors stay at zero rather
    # than going, because the separation bench takes each row's current at
    # the tap from the currents of rrsla, rrslb and crsl.
    out.append("* row lines across this column, tapped at the middle")
    out.append("* rows 0, 1, 16 and 17 are drawn in the core, which holds their capacitance")
    for row in range(ALL_ROWS):
        strap = "rslref" if row >= REF_P else "rsl"
        drawn_row = row in CORE_ROWS
        out.append(f"rwla{row} wla{row} wlm{row} {{r_wl_seg / 2}}")
        out.append(f"rwlb{row} wlm{row} wlb{row} {{r_wl_seg / 2}}")
        out.append(f"cwl{row} wlm{row} vss " + ("0" if drawn_row else "{c_wl_seg}"))
        out.append(f"rrsla{row} rsla{row} rslm{row} {{r_{strap}_seg / 2}}")
        out.append(f"rrslb{row} rslm{row} rslb{row} {{r_{strap}_seg / 2}}")
        out.append(f"crsl{row} rslm{row} vss " + ("0" if drawn_row else f"{{c_{strap}_seg}}"))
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


def main(folder=pathlib.Path("spice"), pitch_file=PITCH_FILE, tile_folder=TILE_FOLDER):
    folder = pathlib.Path(folder)
    tile_folder = pathlib.Path(tile_folder)
    try:
        column_pitch, row_pitch = read_pitch(pitch_file)
        tiles, slice_length = read_tile_array(tile_folder / "tile_array.txt")
        totals = read_capacitance(tile_folder / "tile_array.spice")
    except (PitchError, ExtractionError) as error:
        sys.exit(f"netlist_levels.py: {error}")
    (folder / "wire_loads.spice").write_text(
        BANNER.format(name="wire_loads.spice", what="Wire loads from the drawn tiles")
        + "\n" + wire_loads(column_pitch, row_pitch, totals, tiles, slice_length))
    (folder / "column.spice").write_text(column())
    (folder / "array.spice").write_text(array())
    (folder / "jewra.spice").write_text(jewra())


if __name__ == "__main__":
    main(*sys.argv[1:2])
