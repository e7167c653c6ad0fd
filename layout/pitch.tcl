# ============================================================================
# pitch.tcl
# Tile pitch of the array, in um
# ============================================================================
# Sourced by the tile scripts, which draw each tile to exactly this size, and
# read by spice/netlist_levels.py for the estimated wire loads.

set column_pitch 8.3
set row_pitch    7.1
