# ============================================================================
# test_levels.py
# Tile pitch, wire loads and the generated SPICE levels
# ============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEVELS = ["wire_loads.spice", "column.spice", "array.spice", "jewra.spice"]


def load_generator():
    spec = importlib.util.spec_from_file_location("netlist_levels", ROOT / "spice" / "netlist_levels.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


levels = load_generator()


def pitch_file(tmp_path, text):
    path = tmp_path / "pitch.tcl"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Pitch file
# ----------------------------------------------------------------------------
def test_pitch_is_read_from_the_set_commands(tmp_path):
    path = pitch_file(tmp_path, "# tile pitch\nset row_pitch    7.25\n"
                                "set tile_name storage\nset column_pitch 9.5 ;# widest\n")
    assert levels.read_pitch(path) == (9.5, 7.25)


def test_committed_pitch_file_is_read():
    column_pitch, row_pitch = levels.read_pitch()
    assert 0 < column_pitch <= 10
    assert 0 < row_pitch <= 8


@pytest.mark.parametrize("text", [
    "set column_pitch 8.0\n",
    "set row_pitch 6.0\n",
    "",
    "set column_pitch\nset row_pitch 6.0\n",
    "set column_pitch 8.O\nset row_pitch 6.0\n",
    "set column_pitch [expr {2 * 4}]\nset row_pitch 6.0\n",
    "set column_pitch -8.0\nset row_pitch 6.0\n",
    "set column_pitch 0\nset row_pitch 6.0\n",
    "set column_pitch nan\nset row_pitch 6.0\n",
    "set column_pitch 8.0\nset row_pitch 6.0\nset row_pitch 5.0\n",
])
def test_missing_or_garbled_pitch_fails(tmp_path, text):
    with pytest.raises(levels.PitchError):
        levels.read_pitch(pitch_file(tmp_path, text))


def test_missing_pitch_file_fails(tmp_path):
    with pytest.raises(levels.PitchError):
        levels.read_pitch(tmp_path / "absent.tcl")


def test_generator_stops_on_a_garbled_pitch(tmp_path):
    path = pitch_file(tmp_path, "set column_pitch eight\nset row_pitch 6.0\n")
    with pytest.raises(SystemExit) as stop:
        levels.main(tmp_path, path)
    assert stop.value.code != 0
    assert not (tmp_path / "wire_loads.spice").exists()


# ----------------------------------------------------------------------------
# Tile extraction
# ----------------------------------------------------------------------------
CASES = ROOT / "tests" / "cases" / "tile_loads"
KNOWN = {"rl": 6.0, "rlr": 6.6, "bl": 4.5, "sl": 18.0, "wl": 15.0, "rsl": 12.0, "x": 5.5}


def tile_folder(tmp_path, spice=None, info=None):
    folder = tmp_path / "tiles"
    folder.mkdir()
    (folder / "tile_array.spice").write_text(
        (CASES / "known.spice").read_text() if spice is None else spice)
    (folder / "tile_array.txt").write_text((CASES / "known.txt").read_text() if info is None else info)
    return folder


def test_extraction_known_answer():
    totals = levels.read_capacitance(CASES / "known.spice")
    assert totals == pytest.approx(KNOWN, rel=1e-9)


def test_lines_are_shared_among_their_tiles_and_x_is_not():
    loads = levels.per_tile(KNOWN, 3)
    assert loads == pytest.approx({"rl": 2.0, "rlr": 2.2, "bl": 1.5, "sl": 6.0,
                                   "wl": 5.0, "rsl": 4.0, "x": 5.5})


def test_tile_array_known_answer():
    assert levels.read_tile_array(CASES / "known.txt") == (3, 140.0)


@pytest.mark.parametrize("rl, rlr", [(2.050, 2.032), (2.032, 2.050)])
def test_sense_lines_within_two_percent_take_their_mean(rl, rlr):
    loads = levels.balance_sense_lines({"rl": rl, "rlr": rlr, "bl": 1.7})
    assert loads == pytest.approx({"rl": 2.041, "rlr": 2.041, "bl": 1.7})


@pytest.mark.parametrize("rl, rlr", [(2.0, 2.2), (2.2, 2.0)])
def test_sense_lines_apart_keep_their_own(rl, rlr):
    assert levels.balance_sense_lines({"rl": rl, "rlr": rlr}) == {"rl": rl, "rlr": rlr}


def known_without(net):
    lines = (CASES / "known.spice").read_text().splitlines()
    return "\n".join(line for line in lines if net not in line.split()[1:3]) + "\n"


@pytest.mark.parametrize("text", [
    "",
    "* NGSPICE file created from tile_array_flat.ext - technology: sky130A\n",
    "C0 rl vss 1f\nC1 rlr\n",
    "C0 rl vss 1fF\n",
    "C0 rl vss one\n",
    "C0 rl vss -1f\n",
    "C0 rl vss nan\n",
    "C0 rl vss 1f 2f\n",
    known_without("x"),
    known_without("rlr"),
])
def test_missing_or_garbled_extraction_fails(tmp_path, text):
    path = tmp_path / "tile_array.spice"
    path.write_text(text)
    with pytest.raises(levels.ExtractionError):
        levels.read_capacitance(path)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(levels.ExtractionError):
        levels.read_capacitance(tmp_path / "absent.spice")


@pytest.mark.parametrize("text", [
    "",
    "tiles = 3\n",
    "slice_length = 140\n",
    "tiles = 3\nslice_length = long\n",
    "tiles = 2\nslice_length = 140\n",
    "tiles = 3.5\nslice_length = 140\n",
    "tiles = 1\nslice_length = 140\n",
    "tiles = inf\nslice_length = 140\n",
    "tiles = nan\nslice_length = 140\n",
    "tiles = 3\nslice_length = -140\n",
    "tiles = 3\nslice_length = inf\n",
    "tiles = 3\ntiles = 5\nslice_length = 140\n",
    "tiles 3\nslice_length = 140\n",
])
def test_missing_or_garbled_tile_array_fails(tmp_path, text):
    path = tmp_path / "tile_array.txt"
    path.write_text(text)
    with pytest.raises(levels.ExtractionError):
        levels.read_tile_array(path)


def test_generator_stops_on_a_missing_net(tmp_path):
    folder = tile_folder(tmp_path, spice=known_without("x"))
    with pytest.raises(SystemExit) as stop:
        levels.main(tmp_path, tile_folder=folder)
    assert stop.value.code != 0
    assert str(stop.value.code).endswith("no capacitance on x")
    assert not (tmp_path / "wire_loads.spice").exists()


def test_generator_stops_without_an_extraction(tmp_path):
    with pytest.raises(SystemExit) as stop:
        levels.main(tmp_path, tile_folder=tmp_path / "absent")
    assert stop.value.code != 0
    assert not (tmp_path / "wire_loads.spice").exists()


# ----------------------------------------------------------------------------
# Wire loads
# ----------------------------------------------------------------------------
def parameters(text):
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            name, value = line[len(".param"):].split("=")
            value = value.strip()
            values[name.strip()] = float(value[:-1]) * 1e-15 if value.endswith("f") else float(value)
    return values


def test_drawn_line_resistance_follows_layer_and_width():
    # 6 um of 1.6 um met5, of two 0.8 um met4 lines and of 0.3 um met2
    assert levels.drawn("bl").resistance(6.0) == pytest.approx(0.0285 * 6.0 / 1.6)
    assert levels.drawn("sl").resistance(6.0) == pytest.approx(0.047 * 6.0 / 1.6)
    assert levels.drawn("rl").resistance(6.0) == pytest.approx(2.5)
    assert levels.drawn("wl").resistance(8.0) == pytest.approx(0.047 * 8.0 / 1.1)


def test_reference_rsl_has_half_the_conductance():
    storage, reference = levels.drawn("rsl"), levels.drawn("rslref")
    assert reference.resistance(8.0) == pytest.approx(2 * storage.resistance(8.0))


def test_estimated_line_capacitance_known_answer():
    # 8 um of 2 um met3: area 12.37 x 2, fringe 2 x 40.99, two neighbours
    # at 1 um of 74 / 1.4 aF/um: 1699.47 aF
    vb = next(line for line in levels.ESTIMATED if line.name == "vb")
    assert vb.capacitance(8.0, 6.0) == pytest.approx(1.69947, abs=2e-5)


def test_wire_loads_known_answer():
    values = parameters(levels.wire_loads(10.0, 8.0, KNOWN, 3, 140.0))
    assert values["column_pitch"] == 10 and values["row_pitch"] == 8
    assert values["r_bl_seg"] == pytest.approx(0.0285 * 8.0 / 1.6, rel=1e-3)
    assert values["r_sl_seg"] == pytest.approx(0.047 * 8.0 / 1.6, rel=1e-3)
    assert values["r_wl_seg"] == pytest.approx(0.047 * 10.0 / 1.1, rel=1e-3)
    assert values["r_bl_slice"] == pytest.approx(0.0285 * 140.0 / 1.6, rel=1e-3)
    assert values["r_sl_slice"] == pytest.approx(0.047 * 140.0 / 1.6, rel=1e-3)
    expected = {"bl": 1.5, "sl": 6.0, "rl": 2.0, "rlr": 2.2, "wl": 5.0, "rsl": 4.0}
    for net, capacitance in expected.items():
        assert values[f"c_{net}_seg"] == pytest.approx(capacitance * 1e-15, rel=1e-3), net
    assert values["c_x_tile"] == pytest.approx(5.5e-15, rel=1e-3)


# ----------------------------------------------------------------------------
# Generated levels
# ----------------------------------------------------------------------------
def test_committed_levels_are_current(tmp_path):
    levels.main(tmp_path)
    for name in LEVELS:
        assert (tmp_path / name).read_text() == (ROOT / "spice" / name).read_text(), name


def test_core_takes_the_bit_line_at_its_top_edge():
    column = (ROOT / "spice" / "column.spice").read_text()
    core = column[column.index("xcore "):].split("read_core")[0].split()
    assert core[-1] == "bl1"
    assert "cbl1 " not in column
    assert "rbld bld bl1 {r_bl_slice}" in column
    assert "rsld sld sl1 {r_sl_slice}" in column


def test_drawn_rows_carry_no_row_line_capacitance():
    column = (ROOT / "spice" / "column.spice").read_text()
    for row in (0, 1, 16, 17):
        assert f"rwla{row} " in column and f"rrsla{row} " in column
        assert f"cwl{row} wlm{row} vss 0\n" in column
        assert f"crsl{row} rslm{row} vss 0\n" in column
    for row in range(2, 16):
        assert f"cwl{row} wlm{row} vss {{c_wl_seg}}" in column
        assert f"crsl{row} rslm{row} vss {{c_rsl_seg}}" in column


def test_every_row_has_a_cell_and_a_junction():
    column = (ROOT / "spice" / "column.spice").read_text()
    for row in range(2, 16):
        assert f"xcell{row} x{row} " in column
        assert f"xjunction{row} bl{row} x{row} mtj" in column
        assert f"cx{row} x{row} vss {{c_x_tile}}" in column
    for row in (0, 1, 16, 17):
        assert f"xjunction{row} bl1 x{row} mtj" in column


def test_row_lines_chain_through_all_columns():
    array = (ROOT / "spice" / "array.spice").read_text()
    for column in range(16):
        assert f"xcolumn{column} wl0_{column} " in array
    assert "wl17_16" in array
