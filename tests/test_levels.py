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
# Wire loads
# ----------------------------------------------------------------------------
def line(name):
    return next(item for item in levels.LINES if item.name == name)


def test_bit_line_segment_follows_the_row_pitch():
    # 0.125 Ohm/sq over 6 um of a 0.5 um met2 line
    assert line("bl").resistance(8.0, 6.0) == pytest.approx(1.5)
    assert line("bl").resistance(6.0, 8.0) == pytest.approx(2.0)


def test_word_line_segment_follows_the_column_pitch():
    assert line("wl").resistance(8.0, 6.0) == pytest.approx(0.125 * 8.0 / 0.3)


def test_read_line_capacitance_known_answer():
    # 6 um of 0.3 um met2: area 17.5 x 0.3, fringe 2 x 37.76, two neighbours
    # at 1 um of 50 / 1.3 aF/um, and one wl (met1 0.3 um) and one rsl (met3
    # 1 um) crossed: 984.05 aF
    assert line("rl").capacitance(8.0, 6.0) == pytest.approx(0.98405, abs=2e-5)


def test_reference_rsl_has_half_the_conductance():
    storage, reference = line("rsl"), line("rslref")
    assert reference.resistance(8.0, 6.0) == pytest.approx(2 * storage.resistance(8.0, 6.0))


def test_wire_loads_carry_the_pitch(tmp_path):
    text = levels.wire_loads(10.0, 8.0)
    assert ".param column_pitch = 10" in text
    assert ".param row_pitch    = 8" in text
    assert ".param r_bl_seg     = 2\n" in text
    assert ".param r_wl_seg     = 4.167\n" in text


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


def test_every_row_has_a_cell_and_a_junction():
    column = (ROOT / "spice" / "column.spice").read_text()
    for row in range(2, 16):
        assert f"xcell{row} x{row} " in column
        assert f"xjunction{row} bl{row} x{row} mtj" in column
    for row in (0, 1, 16, 17):
        assert f"xjunction{row} bl1 x{row} mtj" in column


def test_row_lines_chain_through_all_columns():
    array = (ROOT / "spice" / "array.spice").read_text()
    for column in range(16):
        assert f"xcolumn{column} wl0_{column} " in array
    assert "wl17_16" in array
