# ============================================================================
# test_model_bench.py
# Sense-amplifier net names for the model's path deck
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import jewra_model as model  # noqa: E402
import model_bench  # noqa: E402

SCHEMATIC = """* read_core
.subckt sense_amp rl rlr rd se dout vdd vss
x3 decide_ref vss vss vdd vdd out_cell sky130_fd_sc_hd__inv_1
.ends
.subckt read_core rl rlr rd se dout vdd vss
xsense rl rlr rd se dout vdd vss sense_amp
.ends
"""

EXTRACTED = """* read_core
.subckt read_core rl rlr rd se dout vdd vss
X0 xsense_out_cell xsense_decide_ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


def test_schematic_keeps_the_hierarchy(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    assert model_bench.sense_prefix(netlist) == "xcore.xsense."


def test_extraction_is_flat(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert model_bench.sense_prefix(netlist) == "xcore.xsense_"


def test_a_longer_net_name_is_not_taken(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("xsense_out_cell", "xsense_out_cell_b"))
    with pytest.raises(model.ModelError):
        model_bench.sense_prefix(netlist)


def test_netlist_without_the_amplifier_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing here\n.subckt storage_cell x sl wl rl rsl vss\n.ends\n")
    with pytest.raises(model.ModelError):
        model_bench.sense_prefix(netlist)
