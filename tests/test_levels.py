# ============================================================================
# test_levels.py
# Committed SPICE levels equal their generator's output
# ============================================================================
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEVELS = ["wire_loads.spice", "column.spice", "array.spice", "jewra.spice"]


def load_generator():
    spec = importlib.util.spec_from_file_location("netlist_levels", ROOT / "spice" / "netlist_levels.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_levels_are_current(tmp_path):
    load_generator().main(tmp_path)
    for name in LEVELS:
        assert (tmp_path / name).read_text() == (ROOT / "spice" / name).read_text(), name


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
